"""The SKY130 kit on this machine and the ngspice that simulates it"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

PDK_FOLDER = "sky130A"
NGSPICE = "ngspice"
TIMEOUT_S = 300

# Copy the kit's spinit settings, because ngspice reads .spiceinit from the run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

ERROR = re.compile(r"^\s*error\b.*$", re.MULTILINE | re.IGNORECASE)
SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable figure"""


class KitError(RuntimeError):
    """The process kit cannot be found"""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root)


def model_library() -> Path:
    return pdk_root() / PDK_FOLDER / "libs.tech" / "combined" / "sky130.lib.spice"


def sections() -> tuple[str, ...]:
    """Corner sections that the combined model library defines"""
    return tuple(SECTION.findall(model_library().read_text()))


def run(text: str, folder: Path | str, timeout_s: float | None = TIMEOUT_S, init: bool = True) -> str:
    """Run one deck in its own folder and return what ngspice printed"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout_s)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not run in {folder}: {error}") from None

    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-20:])
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}:\n{tail}")
    errors = ERROR.findall(output)
    if errors:
        raise SimulationError(f"ngspice reported errors in {folder}:\n" + "\n".join(errors))
    return output
