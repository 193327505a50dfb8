"""Jinja2 environment for the project's templates"""

import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("kosmorad", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def template(name):
    return ENVIRONMENT.get_template(name)
