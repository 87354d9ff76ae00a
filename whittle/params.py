"""Reads the xschem parameter files (xschem/NAME.tcl): one `array set NAME { key value ... }` of numbers.

The same file feeds xschem's netlist (through tcleval) and the layout, so both draw the same sizes.
Any problem stops with one line that names the file and the field (ParamError).
"""

import math
import pathlib
import re

_ARRAY = re.compile(r"^\s*array\s+set\s+(\w+)\s*\{([^{}]*)\}", re.M)


class ParamError(Exception):
    """A parameter file that is missing, garbled, or lacks a field."""


def read(path, name=None):
    """{key: float} of the array in the file; name, when given, must be the array's name."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(f"{path}: cannot be read ({error.strerror})") from None
    body = re.sub(r"(?m)^\s*#.*$", "", text)
    arrays = _ARRAY.findall(body)
    if len(arrays) != 1:
        raise ParamError(f"{path}: needs exactly one 'array set NAME {{...}}', found {len(arrays)}")
    array, inner = arrays[0]
    if name and array != name:
        raise ParamError(f"{path}: array is {array!r}, expected {name!r}")
    rest = _ARRAY.sub("", body).strip()
    if rest:
        raise ParamError(f"{path}: unexpected text outside the array: {rest.splitlines()[0][:60]!r}")
    words = inner.split()
    if len(words) % 2:
        raise ParamError(f"{path}: field {words[-1]} has no value")
    values = {}
    for key, word in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"[a-z]\w*", key):
            raise ParamError(f"{path}: {key!r} is not a field name")
        if key in values:
            raise ParamError(f"{path}: field {key} is given twice")
        try:
            number = float(word)
        except ValueError:
            raise ParamError(f"{path}: field {key} = {word!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise ParamError(f"{path}: field {key} = {word} must be a positive number")
        values[key] = number
    return values


def need(values, path, *keys):
    """The values of these keys, in order; a missing key names the file and the field."""
    missing = [key for key in keys if key not in values]
    if missing:
        raise ParamError(f"{path}: field {missing[0]} is missing")
    return [values[key] for key in keys]
