"""The jitter bench's own checks (architecture section 8), on the figures that benches/jitter.sp printed at
every corner of a sign-off run. Each check that fails at some corner must stand on signoff/pending as
whittle:jitter:NAME, and each one listed there must still fail somewhere, so the list follows the runs.
"""

import pathlib

from whittle import kit, runlog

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


def read_log(path):
    """{figure: value} of the FIGURES that one run of the bench printed."""
    return runlog.read(path, FIGURES, JitterError)


def judge(corner, figures):
    """The three checks at one corner."""
    for name in ("noise_ac_mv", "jitter_calc_ps"):
        if figures[name] <= 0:
            raise JitterError(f"{corner}: {name} = {figures[name]:g} cannot be compared with")
    static = figures["noise_static_mv"] / figures["noise_ac_mv"]
    spread = figures["jitter_ps"] / figures["jitter_calc_ps"]
    held = figures["disc_noise_mv"] > 0 and figures["disc_gain"] >= TRIP_GAIN
    return [
        runlog.Result("static_noise", corner, abs(static - 1) <= STATIC_BOUND,
                      f"{figures['noise_static_mv']:.3f} mV against {figures['noise_ac_mv']:.3f} mV, {static:.3f}"),
        runlog.Result("noise_over_slope", corner, abs(spread - 1) <= CALC_BOUND,
                      f"{figures['jitter_ps']:.1f} ps against {figures['jitter_calc_ps']:.1f} ps, {spread:.3f}"),
        runlog.Result("disc_noise", corner, held,
                      f"{figures['disc_noise_mv']:.3f} mV at a gain of {figures['disc_gain']:.0f}"),
    ]


def listed(pending):
    """The whittle:jitter checks on the pending list."""
    return runlog.listed(pending, PREFIX, CHECKS, JitterError)


def report(run=RUN, limits=kit.LIMITS, pending=PENDING):
    """The lines to print and whether every check agrees with the pending list."""
    results = []
    for corner in kit.corners(limits):
        results += judge(corner, read_log(pathlib.Path(run) / "spec" / "jitter" / corner / "run.log"))
    return runlog.agreement(results, CHECKS, listed(pending), PREFIX, pending)
