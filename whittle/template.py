"""Decks and parameter files from the jinja2 templates in whittle/templates; a value that a template
names and the caller does not give is an error (StrictUndefined), never an empty string."""

import pathlib

import jinja2

FOLDER = pathlib.Path(__file__).with_name("templates")


class TemplateError(Exception):
    """A template that is missing, garbled, or given too few values."""


def _number(value):
    # a value the caller left out arrives as StrictUndefined, whose text raises the error that names it
    return str(value) if isinstance(value, jinja2.Undefined) else f"{value:g}"


_ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(FOLDER), undefined=jinja2.StrictUndefined,
                                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                                  autoescape=False)
_ENVIRONMENT.filters["g"] = _number


def render(name, **values):
    """The text of the template NAME filled with the values; TemplateError names the file and what failed."""
    try:
        found = _ENVIRONMENT.get_template(name)
    except jinja2.TemplateNotFound:
        raise TemplateError(f"{FOLDER / name}: no such template") from None
    except jinja2.TemplateSyntaxError as error:
        raise TemplateError(f"{error.filename}: line {error.lineno}: {error.message}") from None
    try:
        return found.render(**values)
    except jinja2.UndefinedError as error:
        raise TemplateError(f"{found.filename}: {error.message}") from None
    except (TypeError, ValueError) as error:
        raise TemplateError(f"{found.filename}: {error}") from None
