"""Run the kosmorad command line with python -m kosmorad"""

import sys

from .cli import main

sys.exit(main())
