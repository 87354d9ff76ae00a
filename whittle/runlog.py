"""A bench's printed figures from its run log, and the project's own checks on them against the pending list."""

import dataclasses
import math
import pathlib
import re


def text(path, error):
    """A file's text; error is the exception class to raise where it cannot be read."""
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from None


def read(path, names, error):
    """{name: value} of the names that one run printed; error is the exception class to raise."""
    path = pathlib.Path(path)
    found = {}
    for line in text(path, error).splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise error(f"{path}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{path}: {match[1]} = {match[2]} is not a finite number")
        if match[1] in found and found[match[1]] != value:
            raise error(f"{path}: {match[1]} is printed twice, {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{path}: the bench printed no {', '.join(missing)}")
    return found


@dataclasses.dataclass(frozen=True)
class Result:
    check: str
    corner: str
    passed: bool
    text: str


def listed(pending, prefix, checks, error):
    """The checks under prefix that the pending list holds; a key that names no check is an error."""
    names = set()
    for line in text(pending, error).splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.startswith(prefix):
            name = key[len(prefix):]
            if name not in checks:
                raise error(f"{pending}: {key} names no check; the checks are {', '.join(checks)}")
            names.add(name)
    return names


def agreement(results, checks, open_items, prefix, pending):
    """The lines to print and whether each check that fails somewhere is listed, and each listed one fails."""
    lines = [f"{'check':<18}{'corner':<8}{'':<6}figures"]
    agree = True
    for check in checks:
        failed = [result for result in results if result.check == check and not result.passed]
        for result in results:
            if result.check == check:
                lines.append(f"{check:<18}{result.corner:<8}{'pass' if result.passed else 'FAIL':<6}{result.text}")
        if failed and check not in open_items:
            lines.append(f"{check} fails at {', '.join(result.corner for result in failed)} and is not on {pending}")
            agree = False
        elif not failed and check in open_items:
            lines.append(f"{check} passes at every corner: take {prefix}{check} off {pending}")
            agree = False
        elif failed:
            lines.append(f"{check} is open ({prefix}{check} on {pending})")
    return lines, agree
