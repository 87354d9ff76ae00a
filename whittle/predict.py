"""Closed-form predictions of the channel's figures (architecture section 4), in SI units.

Each function takes values that the sizing reads off the gm/ID tables and the Pelgrom fit, so that a
test can feed it a hand calculation. Capacitances in F, currents in A, conductances in S, voltages in
V, times in s; charges in C; mismatch constants as the fit gives them (AVT in V um for a pair's
difference, Abeta as a fraction um).
"""

import math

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


def pair_offset(avt_pair, area_pair, avt_load, area_load, gm_pair, gm_load, abeta_pair, abeta_load, id_over_gm):
    """Input-referred offset sigma of a differential pair with a mirror load (V). The load's threshold
    mismatch is referred to the input by gm_load/gm_pair, and both current-factor mismatches by the pair's
    ID/gm. The constants are a pair's difference, as the fit gives them."""
    threshold = avt_pair**2 / area_pair + (gm_load / gm_pair * avt_load)**2 / area_load
    factor = id_over_gm**2 * (abeta_pair**2 / area_pair + abeta_load**2 / area_load)
    return math.sqrt(threshold + factor)


def pair_input(cgg, cgd, gm_pair, gm_load):
    """Capacitance into one gate of a balanced pair whose bulk is the tail: the tail follows half the input,
    so the gate's capacitance to source and bulk counts half, and its drain moves against it by half the
    pair's gain onto the diode."""
    return (cgg - cgd) / 2 + cgd * (1 + gm_pair / (2 * gm_load))


def steering(gm_pair, current, c_node, v_switch, slope):
    """(delay, noise window) of a pair driven by an input ramp (V/s) as it charges its output node to the
    next stage's switching voltage. While the ramp stays inside the pair's linear range (2 ID/gm, ID half the
    tail) the node integrates gm times the ramp; past it the whole tail current slews the node. The window is
    the time the node integrates the pair's noise."""
    linear = 2 * (current / 2) / gm_pair / slope
    charge = c_node * v_switch
    small = math.sqrt(2 * charge / (gm_pair * slope))
    if small <= linear:
        return small, small
    gathered = gm_pair * slope * linear**2 / 2
    return linear + (charge - gathered) / current, linear


def comparator_noise(white_psd, flicker_psd_1hz, window, low):
    """Input-referred rms noise (V) of a comparator that integrates over window (s): a white PSD (V^2/Hz)
    over a band 1/(2 window), and a 1/f PSD (its value at 1 Hz) from low (Hz) up to that band."""
    high = 1 / (2 * window)
    flicker = flicker_psd_1hz * math.log(high / low) if high > low else 0.0
    return math.sqrt(white_psd * high + flicker)
