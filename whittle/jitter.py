"""The jitter bench's own checks (architecture section 8), on the figures that benches/jitter.sp printed at
every corner of a sign-off run. Each check that fails at some corner must stand on signoff/pending as
whittle:jitter:NAME, and each one listed there must still fail somewhere, so the list follows the runs.
"""

import dataclasses
import math
import pathlib
import re

from whittle import kit

STATIC_BOUND = 0.10
CALC_BOUND = 0.25
TRIP_GAIN = 100
FIGURES = ("noise_static_mv", "noise_ac_mv", "jitter_ps", "jitter_calc_ps", "disc_noise_mv", "disc_gain")
CHECKS = ("static_noise", "noise_over_slope", "disc_noise")
PREFIX = "whittle:jitter:"
RUN = pathlib.Path("build/signoff/afe")
PENDING = pathlib.Path("signoff/pending")


class JitterError(Exception):
    """A log or list that cannot be judged."""


@dataclasses.dataclass(frozen=True)
class Result:
    check: str
    corner: str
    passed: bool
    text: str


def read_log(path):
    """{figure: value} of the FIGURES that one run of the bench printed."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise JitterError(f"{path}: cannot be read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1] not in FIGURES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise JitterError(f"{path}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise JitterError(f"{path}: {match[1]} = {match[2]} is not a finite number")
        if match[1] in found and found[match[1]] != value:
            raise JitterError(f"{path}: {match[1]} is printed twice, {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise JitterError(f"{path}: the bench printed no {', '.join(missing)}")
    return found


def judge(corner, figures):
    """The three checks at one corner."""
    for name in ("noise_ac_mv", "jitter_calc_ps"):
        if figures[name] <= 0:
            raise JitterError(f"{corner}: {name} = {figures[name]:g} cannot be compared with")
    static = figures["noise_static_mv"] / figures["noise_ac_mv"]
    spread = figures["jitter_ps"] / figures["jitter_calc_ps"]
    held = figures["disc_noise_mv"] > 0 and figures["disc_gain"] >= TRIP_GAIN
    return [
        Result("static_noise", corner, abs(static - 1) <= STATIC_BOUND,
               f"{figures['noise_static_mv']:.3f} mV against {figures['noise_ac_mv']:.3f} mV, {static:.3f}"),
        Result("noise_over_slope", corner, abs(spread - 1) <= CALC_BOUND,
               f"{figures['jitter_ps']:.1f} ps against {figures['jitter_calc_ps']:.1f} ps, {spread:.3f}"),
        Result("disc_noise", corner, held,
               f"{figures['disc_noise_mv']:.3f} mV at a gain of {figures['disc_gain']:.0f}"),
    ]


def listed(pending):
    """The whittle:jitter checks on the pending list."""
    pending = pathlib.Path(pending)
    try:
        lines = pending.read_text().splitlines()
    except OSError as error:
        raise JitterError(f"{pending}: cannot be read ({error.strerror})") from None
    names = set()
    for line in lines:
        key = line.split()[0] if line.strip() else ""
        if key.startswith(PREFIX):
            name = key[len(PREFIX):]
            if name not in CHECKS:
                raise JitterError(f"{pending}: {key} names no check; the checks are {', '.join(CHECKS)}")
            names.add(name)
    return names


def report(run=RUN, limits=kit.LIMITS, pending=PENDING):
    """The lines to print and whether every check agrees with the pending list."""
    results = []
    for corner in kit.corners(limits):
        results += judge(corner, read_log(pathlib.Path(run) / "spec" / "jitter" / corner / "run.log"))
    open_items = listed(pending)
    lines = [f"{'check':<18}{'corner':<8}{'':<6}figures"]
    agree = True
    for check in CHECKS:
        failed = [result for result in results if result.check == check and not result.passed]
        for result in results:
            if result.check == check:
                lines.append(f"{check:<18}{result.corner:<8}{'pass' if result.passed else 'FAIL':<6}{result.text}")
        if failed and check not in open_items:
            lines.append(f"{check} fails at {', '.join(result.corner for result in failed)} and is not on {pending}")
            agree = False
        elif not failed and check in open_items:
            lines.append(f"{check} passes at every corner: take {PREFIX}{check} off {pending}")
            agree = False
        elif failed:
            lines.append(f"{check} is open ({PREFIX}{check} on {pending})")
    return lines, agree
