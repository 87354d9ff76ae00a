"""Closed-form predictions of the channel's figures (architecture section 4), in SI units, and the disc's
decision, integrated on a time grid.

Each function takes values that the sizing reads off the gm/ID tables and the Pelgrom fit, so that a
test can feed it a hand calculation. Capacitances in F, currents in A, conductances in S, voltages in
V, times in s; charges in C; mismatch constants as the fit gives them (AVT in V um for a pair's
difference, Abeta as a fraction um).
"""

import dataclasses
import math

import numpy as np
from scipy import signal

Q = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# MIM capacitance per area and its corner factors (the kit's cap_high and cap_low files)
MIM_F_UM2 = 2e-15
MIM_EDGE_UM = 0.15
MIM_FACTOR = {"typ": 1.0, "high": 1.115, "low": 0.89}


def mim(width_um, length_um, cap="typ"):
    """A cap_mim_m3_1 of the drawn width and length at a capacitor corner."""
    if cap not in MIM_FACTOR:
        raise ValueError(f"unknown capacitor corner {cap!r}")
    return MIM_F_UM2 * (width_um + MIM_EDGE_UM) * (length_um + MIM_EDGE_UM) * MIM_FACTOR[cap]


def mim_side(capacitance):
    """The side of the square MIM that gives this capacitance at the typical corner."""
    return math.sqrt(capacitance / MIM_F_UM2) - MIM_EDGE_UM


def series(first, second):
    return first * second / (first + second)


def cascode_resistance(gds_input, gds_cascode, gm_cascode):
    """Output resistance of a cascoded device: the cascode's gain times the input device's ro."""
    return gm_cascode / (gds_input * gds_cascode)


def open_loop_gain(gm, resistance_n, resistance_p):
    """The inverter core's gain: gm into the two cascoded branches in parallel."""
    return gm * resistance_n * resistance_p / (resistance_n + resistance_p)


def sensitivity(cf, ctot, gain):
    """Output step per charge, 1/(Cf + Ctot/A0)."""
    return 1 / (cf + ctot / gain)


def rise(ctot, cout, gm, cf):
    """Closed-loop time constant of the charge amplifier."""
    return ctot * cout / (gm * cf)


def slope(step, fraction, tau):
    """dV/dt of a single-pole step V (1 - exp(-t/tau)) where it crosses fraction of its height."""
    return step * (1 - fraction) / tau


def white_noise(current_psd, gm, ctot, cf, cout):
    """rms output voltage of the input devices' white drain-current noise (A^2/Hz, summed), referred to
    the input through gm and shaped by the closed loop: S/gm^2 (Ctot/Cf)^2 over a noise band 1/(4 tau)."""
    return math.sqrt(current_psd * ctot / (4 * gm * cf * cout))


def flicker_noise(current_psd_1hz, gm, ctot, cf, low, high):
    """rms output voltage of a 1/f drain-current noise (its PSD at 1 Hz), referred to the input through
    gm and amplified by Ctot/Cf between the network's corner low and the amplifier's corner high (Hz)."""
    if high <= low:
        return 0.0
    return math.sqrt(current_psd_1hz / gm**2 * math.log(high / low)) * ctot / cf


def network_noise(current_psd, conductance, cf):
    """rms output voltage of the feedback network's current noise at the input: it sees Cf in parallel
    with the network's own transconductance G, a single pole with a noise band G/(4 Cf)."""
    return math.sqrt(current_psd / (4 * conductance * cf))


def output_noise(*parts):
    return math.sqrt(sum(part**2 for part in parts))


def enc(noise, sensitivity_v_c):
    """Equivalent noise charge in electrons: output noise over the step of one electron."""
    return noise / (sensitivity_v_c * Q)


def jitter(noise, slope_v_s):
    return noise / slope_v_s


def baseline_spread(avt_pair, area_pair, avt_mirror, area_mirror, gm_mirror, gm_pair, sensitivity_v_c):
    """Sigma of the output's DC level, in electrons: the network holds out at vbl plus its pair's offset
    and its mirror's, the mirror's referred to the pair by gm_mirror/gm_pair."""
    volts = math.sqrt(avt_pair**2 / area_pair + (gm_mirror / gm_pair * avt_mirror)**2 / area_mirror)
    return volts / (sensitivity_v_c * Q)


def device_spread(gm_id, avt, abeta, area):
    """Relative sigma of one device's current against a twin without error. AVT and Abeta are a pair's
    difference constants, so each device carries 1/sqrt 2 of them on its own area."""
    return math.sqrt(((gm_id * avt)**2 + abeta**2) / 2 / area)


def sum_spread(terms):
    """Relative sigma of a sum of currents from (weight, relative sigma) of each device. A weight is the
    share of the sum that moves with that device's own error, so one device may steer many branches."""
    return math.sqrt(sum((weight * sigma)**2 for weight, sigma in terms))


def time_over_threshold(charge, threshold, discharge, tau):
    """Width above threshold: the charge over it drains at the discharge current, after the rise."""
    return (charge - threshold) / discharge + tau


def power(vdd, currents):
    return vdd * sum(currents)


def mirror_offset(gm_id_pair, avt_pair, abeta_pair, area_pair, mirrors):
    """Input-referred offset sigma (V) of a pair whose two currents pass mirrors before they are compared.
    mirrors holds (gm/ID, AVT, Abeta, area of one device, area of the other) for each pair of devices whose
    ratio sets the comparison. A mirror's threshold mismatch is referred to the input by its gm/ID over
    the pair's, and every current-factor mismatch by the pair's ID/gm. The constants are a pair's
    difference, as the fit gives them, so two unequal areas count half each."""
    threshold = avt_pair**2 / area_pair
    factor = abeta_pair**2 / area_pair / gm_id_pair**2
    for gm_id, avt, abeta, first, second in mirrors:
        spread = (1 / first + 1 / second) / 2
        threshold += (gm_id / gm_id_pair * avt)**2 * spread
        factor += abeta**2 * spread / gm_id_pair**2
    return math.sqrt(threshold + factor)


def pair_input(cgg, cgd, gm_pair, gm_load):
    """Capacitance into one gate of a balanced pair whose bulk is the tail: the tail follows half the input,
    so the gate's capacitance to source and bulk counts half, and its drain moves against it by half the
    pair's gain onto the diode."""
    return (cgg - cgd) / 2 + cgd * (1 + gm_pair / (2 * gm_load))


DECISION_STEP = 20e-12  # s: the time step of the decision's integration
DECISION_SPAN = 80e-9  # s after the crossing: a node that has not tripped by then never decides


@dataclasses.dataclass(frozen=True)
class Decision:
    """The decision of a comparator after a step through the threshold: its delay after the crossing (s),
    the spread of its first node's trip through the kernel per volt of each noise (the CSA's fast part
    correlated over the CSA's rise, the disc's own white noise per V^2/Hz, any slow noise as a constant),
    and the time that node integrates."""
    delay: float
    csa_per_volt: float
    white_per_psd: float
    slow_per_volt: float
    window: float


def decision(step_v, level_v, rise, gm_pair, tail, tau_mirror, c_node, swing, second=None):
    """The decision of a pair on a mirror load (Decision), or None if it never trips.

    csa_out rises as step_v (1 - exp(-t / rise)) from the pulse and crosses level_v. The pair's difference
    current, tail tanh(gm v / tail), reaches the output node directly from one side and through the
    mirror's pole tau_mirror from the other. The node rests at its rail until the difference turns, then
    integrates it on c_node until it has moved by swing, the next stage's threshold. second, if given, is
    that stage: (current, n UT of its device, capacitance, swing, room). Its device's current rises e-fold
    for every n UT that the first node passes its threshold, up to room (V) past it, and the excess over the
    stage's current moves the stage's output by its swing. The kernel of each noise is the linear response
    of the first node's charge to the input at every earlier time."""
    if not 0 < level_v < step_v:
        raise ValueError("the threshold lies outside the step")
    start = -rise * math.log(1 - level_v / step_v)
    time = np.arange(start, DECISION_SPAN, DECISION_STEP)
    above = step_v * (1 - np.exp(-(time - start) / rise)) - level_v
    half = tail * np.tanh(gm_pair * above / tail) / 2
    pull = half + _low_pass(half, tau_mirror)

    # the node's charge off its rail: the running sum reflected at the rail
    charge = np.cumsum(pull) * DECISION_STEP
    floor = np.minimum.accumulate(np.minimum(charge, 0.0))
    moved = charge - floor
    tripped = np.flatnonzero(moved >= c_node * swing)
    if not len(tripped):
        return None
    index = int(tripped[0])
    leave = int(np.flatnonzero(floor == floor[index])[0])
    slope = pull[index]
    if slope <= 0:
        return None
    decided = index
    if second is not None:
        current, thermal, c_second, swing_second, room = second
        past = np.minimum((moved[index:] - c_node * swing) / c_node, room) / thermal
        excess = np.cumsum(current * np.expm1(past)) * DECISION_STEP
        done = np.flatnonzero(excess >= c_second * swing_second)
        if not len(done):
            return None
        decided = index + int(done[0])

    # kernels: each time's share of the charge gathered between leaving the rail and the trip
    gain = gm_pair / np.cosh(gm_pair * above / tail)**2 / 2
    until = time[index] - time + DECISION_STEP / 2
    since = np.maximum(time[leave] - time, 0.0)
    kernel = gain * (_gathered(until, tau_mirror) - _gathered(since, tau_mirror))
    kernel[index + 1:] = 0.0

    # the fast noise correlated as exp(-|t - t'| / rise): a recursive sum holds the double integral
    memory = math.exp(-DECISION_STEP / rise)
    running = signal.lfilter([1.0], [1.0, -memory], kernel)
    total = float(np.sum(2 * kernel * running - kernel**2))
    csa = math.sqrt(max(total, 0.0)) * DECISION_STEP / slope
    white = math.sqrt(float(np.sum(kernel**2)) * DECISION_STEP / 2) / slope
    slow = float(np.sum(kernel)) * DECISION_STEP / slope
    crossing = int(np.argmax(above >= 0))
    return Decision(float(time[decided] - time[crossing]), csa, white, slow, float(time[index] - time[leave]))


def _low_pass(values, tau):
    """values through a first-order pole tau (s), settled at the first value before the start."""
    keep = math.exp(-DECISION_STEP / tau)
    return signal.lfilter([1 - keep], [1.0, -keep], values, zi=[keep * values[0]])[0]


def _gathered(span, tau_mirror):
    """The charge, over one unit of input at the start of span, that the direct and mirrored sides have
    passed after span (s): the direct side's step and the mirror pole's step response."""
    span = np.asarray(span)
    return np.where(span > 0, 1.0, 0.0) + (1 - np.exp(-np.maximum(span, 0.0) / tau_mirror))


def comparator_noise(white_psd, flicker_psd_1hz, window, low):
    """Input-referred rms noise (V) of a comparator that integrates over window (s): a white PSD (V^2/Hz)
    over a band 1/(2 window), and a 1/f PSD (its value at 1 Hz) from low (Hz) up to that band."""
    high = 1 / (2 * window)
    flicker = flicker_psd_1hz * math.log(high / low) if high > low else 0.0
    return math.sqrt(white_psd * high + flicker)


def dac_step_sigmas(bits):
    """The sigma of each code step's DNL of a binary-weighted, bipolar current-steering DAC, in units of one
    unit's relative current sigma, from the first code up. Step c moves D = sum of (2 b_k - 1) I_k by
    2 sum a_k I_k, where a_k is bit k's change, and the LSB is taken from the end points, so a step's DNL
    is sum (a_k - 1 / (2^bits - 1)) e_k, with e_k the summed error of bit k's 2^k units."""
    if bits < 1:
        raise ValueError(f"a DAC of {bits} bits has no steps")
    steps = 2**bits - 1
    found = []
    for code in range(steps):
        change = [((code + 1) >> k & 1) - (code >> k & 1) for k in range(bits)]
        found.append(math.sqrt(sum(2**k * (a - 1 / steps)**2 for k, a in enumerate(change))))
    return found


def trim_residual(span, levels, points=20001):
    """(rms residual, fraction clipped) of a unit Gaussian offset trimmed to the nearest of levels equally
    spaced corrections whose outer edges lie at +-span: each level corrects a bin 2 span / levels wide, and
    an offset past the span keeps what the outer level leaves."""
    if span <= 0 or levels < 2:
        raise ValueError("a trim needs a positive span and two levels or more")
    step = 2 * span / levels
    offsets = np.linspace(-8.0, 8.0, points)
    index = np.clip(np.floor((offsets + span) / step), 0, levels - 1)
    left = offsets - (-span + (index + 0.5) * step)
    density = np.exp(-offsets**2 / 2) / math.sqrt(2 * math.pi)
    residual = math.sqrt(float(np.trapezoid(left**2 * density, offsets)))
    return residual, math.erfc(span / math.sqrt(2))
