"""The CSA sized from the gm/ID tables and the Pelgrom fit against its channel shares.

Every candidate of a small grid (reference mirror and core current, input devices, coupling and
feedback capacitors, Krummenacher pair and mirror, discharge ratio) is predicted at every corner from
that corner's tables. The candidate with the least supply power whose worst corner keeps every share of
architecture section 3.5 wins, or, where the spec lists shares as out of reach, the one nearest to them.
The bias branches are unit fingers of the reference diode, so the core and discharge currents stay
fixed ratios of iref at every corner.
"""

from __future__ import annotations

import dataclasses
import itertools
import math

from whittle import predict
from whittle.size.shared import (FINGER_UM, LVT, MISMATCH_CORNERS, NMOS, PMOS, Share, SizeError,
                                 corners_of, least_power, load_tables, nearest, read_fits, read_limits, snap,
                                 snapped, worst)
from whittle.size import shared

# bias points of the table lookups
VDS_INPUT = 0.4  # MN1's drain, one cascode VGS under vcn (0.14 to 0.21 V in the committed csa's .op)
VDS_PMOS_INPUT = 0.3  # MP1 keeps about 0.26 V under its cascode (doc/csa.md)
VDS_CASCODE = 0.5  # the cascodes hold most of the swing about the 0.6 V baseline
VDS_NETWORK = 0.6  # the network's devices hold about a third of the rail each
VSB_NETWORK = 0.2  # the pair's tail sits about 0.2 V up with vbl at 0.6 V

# rules of thumb
CASCODE_L = 0.35  # short cascodes keep the output's drain capacitance small
CASCODE_GM_ID = {"n": 20, "p": 12}  # few fingers on the output against a VGS that keeps the inputs out of triode
BIAS_GM_ID = 5  # MNCN and MNB in strong inversion at 0.42 um wide
LEVEL_SLACK = 1.25  # MP1 copies the diode short by up to a fifth: levels this far over the share may hold it
RANGE_SIGMAS = 3  # every one of 40 mismatch samples inside the range: 5 % of draws put one past 3 sigma
SWING_V = 1.05  # 10 fC stays under this swing with the low capacitor corner (DR-11)


# Devices the search does not size. MND returns its current into the reference diode through MPD, a
# positive loop. MND is one finger of MNX like the network's tail MNKT, so the loop's gain is one over the
# reference fingers times MNX's, near 0.02. A unit of MNCN, as before, made it 1/N and put MPA's mismatch
# into every branch (doc/csa.md). The pseudo-resistor MPR and its diode MPD keep the first cut's sizes,
# as do the cascode bias MPCP.
BIAS_W = 0.42
DISCHARGE_L = 4.0
# CN and CP hold the cascode gates vcn and vcp to their rails, so their bias devices' noise stays off
# csa_out: 187 e- at ss without, 177 e- with 300 fF each, 174 e- with 1 pF (doc/csa.md).
DECOUPLING = 300e-15
FIXED = {
    "mpr": (0.42, 10.0), "mpd": (8.0, 0.5, 2), "mnd": (BIAS_W, DISCHARGE_L), "mncn": (0.42, 8.0),
    "mnb": (0.42, 8.0), "mpcp": (0.42, 4.0), "mnkt": (BIAS_W, DISCHARGE_L),
}

# the search grid
INPUT_LENGTHS = (0.15, 0.18)  # short for gm per capacitance; flicker stays a tenth of the noise
INPUT_GM_ID = (15, 18, 21, 24)  # moderate inversion: gm per current and per capacitance both hold up
PMOS_LENGTHS = (0.5, 0.7, 1.0)  # long enough for the reference mirror to match
REFERENCE_FINGERS = range(2, 11)
PMOS_FINGERS = range(4, 41)
COUPLINGS = (3, 4)  # CC over MP1's gate load: MP1 keeps 75 to 80 % of its gm
FEEDBACK_STEPS = (1.0, 1.1, 1.2, 1.3)  # Cf from its least value up: less noise, less gain
NETWORK = ((1, 1.0), (2, 1.0), (2, 2.0), (4, 2.0), (4, 4.0), (8, 4.0))  # (fingers, L) of pair and mirror
DISCHARGE_FINGERS = range(1, 41)


@dataclasses.dataclass(frozen=True)
class Candidate:
    input_l: float
    input_fingers: int
    pmos_l: float
    pmos_fingers: int
    reference_fingers: int
    cascode_n_fingers: int
    cascode_p_fingers: int
    pair: tuple  # (fingers, L)
    mirror: tuple
    discharge_fingers: int
    cf: float  # drawn MIM, F
    cc: float


def currents(spec, candidate, copy=1.0):
    """Branch currents (A). MPA, MPX and MP1's fingers copy the reference diode's, MP1's at copy times
    the diode's finger current, and MNCN and MNB carry MPA's unit. MNX's fingers share MPX's unit, and MNKT
    and MND are one such finger each: MNKT feeds the network (the discharge), MND draws its current through
    MPD out of the diode's node beside iref."""
    loop = 1 / (candidate.reference_fingers * candidate.discharge_fingers)
    reference = spec.iref / (1 - loop)
    unit = reference / candidate.reference_fingers
    discharge = unit / candidate.discharge_fingers
    core = unit * candidate.pmos_fingers * copy
    return {"reference": reference, "unit": unit, "core": core, "discharge": discharge, "loop": loop,
            "supply": reference + 3 * unit + core + discharge}


def spread_weights(flow, candidate):
    """{device: (weight in the supply, weight in the core current)} of each device's own current error.

    MPREF's error moves every branch it mirrors at once, so it counts once with their summed weight, and
    the loop through MND moves every branch with the reference's current. MPA steers MNCN and MNB, MNX
    steers MND and MNKT, and the others steer their own branch alone."""
    returned = flow["loop"] / (1 - flow["loop"])
    share = flow["unit"] / flow["supply"]
    core = flow["core"] / flow["supply"]
    fingers = candidate.discharge_fingers
    return {
        "MPREF": (returned + share * (3 + 1 / fingers) + core, returned + 1),
        "MP1": (core, 1.0),
        "MPA": (2 * share, 0.0),
        "MPX": (returned + share * (1 + 1 / fingers), returned),
        "MNX": (returned + share / fingers, returned),
        "MND": (returned, returned),
        "MNKT": (share / fingers, 0.0),
        "MNCN": (share, 0.0),
        "MNB": (share, 0.0),
    }


def evaluate(spec, candidate, corner, biases, fits):
    """Every predicted figure of the candidate at one corner (kit.Corner), in SI units."""
    # MP1 copies the diode at its own, lower VDS
    unit = currents(spec, candidate)["unit"]
    gate = biases[PMOS].diode(candidate.pmos_l, unit)
    copy = biases[PMOS].current(candidate.pmos_l, VDS_PMOS_INPUT, 0.0, gate) / unit
    flow = currents(spec, candidate, copy)
    core = flow["core"]
    n1 = biases[NMOS].point(candidate.input_l, VDS_INPUT, 0.0, core / candidate.input_fingers)
    p1 = biases[PMOS].point(candidate.pmos_l, VDS_PMOS_INPUT, 0.0, core / candidate.pmos_fingers)
    n2 = biases[NMOS].point(CASCODE_L, VDS_CASCODE, 0.0, core / candidate.cascode_n_fingers)
    p2 = biases[PMOS].point(CASCODE_L, VDS_CASCODE, 0.0, core / candidate.cascode_p_fingers)
    tail = flow["discharge"] / 2
    pair = biases[LVT].point(candidate.pair[1], VDS_NETWORK, VSB_NETWORK, tail / candidate.pair[0])
    mirror = biases[PMOS].point(candidate.mirror[1], VDS_NETWORK, 0.0, tail / candidate.mirror[0])

    def total(point, fingers, name):
        return point[name] * fingers

    cf = predict.mim(*(_side(candidate.cf),) * 2, corner.cap) + spec.wiring["feedback_ff"]
    cc = predict.mim(*(_side(candidate.cc),) * 2, corner.cap)
    gate_p = total(p1, candidate.pmos_fingers, "CGG") + spec.wiring["inp_ff"]
    coupling = cc / (cc + gate_p)
    network_in = total(pair, candidate.pair[0], "CDD") + total(mirror, candidate.mirror[0], "CDD")
    ctot = (spec.detector + total(n1, candidate.input_fingers, "CGG") + predict.series(cc, gate_p) + cf + network_in
            + spec.wiring["in_ff"])
    gm = total(n1, candidate.input_fingers, "GM") + coupling * total(p1, candidate.pmos_fingers, "GM")
    cout = (spec.disc_input + spec.wiring["out_ff"] + total(n2, candidate.cascode_n_fingers, "CDD")
            + total(p2, candidate.cascode_p_fingers, "CDD") + total(pair, candidate.pair[0], "CGG")
            + cf * (1 - cf / ctot))
    resistance_n = predict.cascode_resistance(total(n1, candidate.input_fingers, "GDS"),
                                              total(n2, candidate.cascode_n_fingers, "GDS"),
                                              total(n2, candidate.cascode_n_fingers, "GM"))
    resistance_p = predict.cascode_resistance(total(p1, candidate.pmos_fingers, "GDS"),
                                              total(p2, candidate.cascode_p_fingers, "GDS"),
                                              total(p2, candidate.cascode_p_fingers, "GM"))
    gain = predict.open_loop_gain(gm, resistance_n, resistance_p)
    tau = predict.rise(ctot, cout, gm, cf)
    sensitivity = predict.sensitivity(cf, ctot, gain)
    conductance = total(pair, candidate.pair[0], "GM")

    white = predict.white_noise(total(n1, candidate.input_fingers, "STH") + total(p1, candidate.pmos_fingers, "STH"),
                                gm, ctot, cf, cout)
    flicker = predict.flicker_noise(total(n1, candidate.input_fingers, "SFL")
                                    + coupling**2 * total(p1, candidate.pmos_fingers, "SFL"),
                                    gm, ctot, cf, conductance / (2 * math.pi * cf), 1 / (2 * math.pi * tau))
    network = predict.network_noise(2 * total(pair, candidate.pair[0], "STH") + 2 * total(mirror, candidate.mirror[0], "STH"),
                                    conductance, cf)
    noise = predict.output_noise(white, flicker, network)
    step = spec.charge * sensitivity
    slope = predict.slope(step, spec.threshold / spec.charge, tau)

    avt_p, abeta_p = fits[PMOS]
    avt_n, abeta_n = fits[NMOS]
    avt_lvt, _ = fits[LVT]
    gm_id_p = p1["GM"] / p1["ID"]
    tail_finger = biases[NMOS].point(DISCHARGE_L, VDS_NETWORK, 0.0, flow["discharge"] * FINGER_UM / BIAS_W)
    areas = {"MPREF": candidate.reference_fingers * FINGER_UM * candidate.pmos_l,
             "MP1": candidate.pmos_fingers * FINGER_UM * candidate.pmos_l, "MPA": FINGER_UM * candidate.pmos_l,
             "MPX": FINGER_UM * candidate.pmos_l, "MNX": candidate.discharge_fingers * BIAS_W * DISCHARGE_L,
             "MND": BIAS_W * DISCHARGE_L, "MNKT": BIAS_W * DISCHARGE_L,
             "MNCN": FIXED["mncn"][0] * FIXED["mncn"][1], "MNB": FIXED["mnb"][0] * FIXED["mnb"][1]}
    gm_ids = {"MNX": tail_finger["GM"] / tail_finger["ID"], "MND": tail_finger["GM"] / tail_finger["ID"],
              "MNKT": tail_finger["GM"] / tail_finger["ID"], "MNCN": BIAS_GM_ID, "MNB": BIAS_GM_ID}
    errors = {}
    for device, area in areas.items():
        avt, abeta = (avt_n, abeta_n) if device.startswith("MN") else (avt_p, abeta_p)
        errors[device] = predict.device_spread(gm_ids.get(device, gm_id_p), avt, abeta, area)
    weights = spread_weights(flow, candidate)
    power_sigma = predict.sum_spread([(weights[device][0], errors[device]) for device in areas])
    core_sigma = predict.sum_spread([(weights[device][1], errors[device]) for device in areas])
    power = predict.power(spec.vdd, [flow["supply"]])
    baseline = predict.baseline_spread(avt_lvt, candidate.pair[0] * FINGER_UM * candidate.pair[1], avt_p,
                                       candidate.mirror[0] * FINGER_UM * candidate.mirror[1], mirror["GM"], pair["GM"],
                                       sensitivity)
    return {
        "sensitivity_mv_fc": sensitivity * 1e-12,
        "rise_ns": tau * 1e9,
        "slope_mv_ns": slope * 1e-6,
        "noise_mv": noise * 1e3,
        "noise_white_mv": white * 1e3,
        "noise_flicker_mv": flicker * 1e3,
        "noise_network_mv": network * 1e3,
        "enc_e": predict.enc(noise, sensitivity),
        "csa_jitter_ps": predict.jitter(noise, slope) * 1e12,
        "baseline_e": baseline,
        "core_sigma": core_sigma,
        "power_sigma": power_sigma,
        "csa_power_high_uw": power * (1 + RANGE_SIGMAS * power_sigma) * 1e6,
        "csa_power_low_uw": power * (1 - RANGE_SIGMAS * power_sigma) * 1e6,
        "tot_10fc_ns": predict.time_over_threshold(spec.tot_charge, spec.threshold, flow["discharge"], tau) * 1e9,
        "swing_10fc_v": spec.tot_charge / cf,
        "csa_power_uw": power * 1e6,
        "open_loop_gain": gain,
        "gm_us": gm * 1e6,
        "ctot_ff": ctot * 1e15,
        "cout_ff": cout * 1e15,
        "coupling": coupling,
        "core_ua": core * 1e6,
        "core_copy": copy,
        "discharge_na": flow["discharge"] * 1e9,
        "points": {"MN1": (n1, candidate.input_fingers), "MP1": (p1, candidate.pmos_fingers),
                   "MN2": (n2, candidate.cascode_n_fingers), "MP2": (p2, candidate.cascode_p_fingers),
                   "MNK1": (pair, candidate.pair[0]), "MPK3": (mirror, candidate.mirror[0])},
    }


def _side(capacitance):
    return snap(predict.mim_side(capacitance))


def shares(spec, rows):
    """The shares that the CSA is held to, each at its worst corner."""
    margin = spec.margin
    held = [
        Share("sensitivity", "sensitivity_mv_fc", rows["sensitivity"][0] * margin, "min", "mV/fC"),
        Share("enc", "enc_e", rows["enc"][0] / margin, "max", "e-"),
        Share("csa_jitter", "csa_jitter_ps", spec.jitter_share * 1e12, "max", "ps"),
        Share("baseline", "baseline_e", spec.baseline_share, "max", "e-", MISMATCH_CORNERS),
        Share("core_current", "power_sigma", spec.core_sigma_share, "max", "sigma/mean", ("tt",)),
        Share("core_range_high", "csa_power_high_uw", spec.core_range[1] * 1e6, "max", "uW", ("tt",)),
        Share("core_range_low", "csa_power_low_uw", spec.core_range[0] * 1e6, "min", "uW", ("tt",)),
        Share("csa_power", "csa_power_uw", spec.power_share * 1e6, "max", "uW"),
        Share("tot_10fc", "tot_10fc_ns", rows["tot_10fc"][0] / margin, "max", "ns"),
    ]
    return [dataclasses.replace(share, reach=share.name in spec.out_of_reach) for share in held]


def cf_for_swing(spec, corners):
    """The smallest drawn Cf that keeps the largest charge under SWING_V at the lowest capacitor corner."""
    lowest = min(predict.MIM_FACTOR[corner.cap] for corner in corners.values())
    needed = spec.tot_charge / SWING_V - spec.wiring["feedback_ff"]
    return needed / lowest


def size(spec, folder, corner_names=None):
    """The least-power Candidate that keeps every share at its worst corner, with its predictions per
    corner and the shares. Where the spec lists shares as out of reach, the candidate that comes closest
    to them while keeping the rest. SizeError names the share that no candidate keeps and the best margin
    reached."""
    rows = read_limits(spec.limits)
    corners = corners_of(spec, corner_names)
    biases = load_tables(folder, corners)
    fits = read_fits(folder)
    held = shares(spec, rows)
    cf = cf_for_swing(spec, corners)
    typical = "tt" if "tt" in corners else next(iter(corners))

    hard = [share for share in held if not share.reach]
    reach = [share for share in held if share.reach]
    closest, near = None, None
    for level in _levels(spec):
        found, settled = [], {}
        for entry in _candidates(spec, biases[typical], cf, level):
            if entry.cf not in settled:
                settled[entry.cf] = _settle(spec, entry, corners, biases, fits, held)
            chosen = settled[entry.cf]
            entry = dataclasses.replace(entry, pair=chosen.pair, mirror=chosen.mirror,
                                        discharge_fingers=chosen.discharge_fingers)
            predictions = _predict(spec, entry, corners, biases, fits)
            if predictions is None:
                continue
            margins = worst(hard, predictions)
            least = min(margin for margin, _ in margins.values())
            if closest is None or least > closest[0]:
                closest = (least, margins, entry, predictions)
            if least < 1:
                continue
            power = predictions[typical]["csa_power_uw"]
            if not reach:
                found.append((power, _key(entry), entry, predictions))
                continue
            far = min(margin for margin, _ in worst(reach, predictions).values())
            if far >= 1:
                raise SizeError(f"{spec.path}: shares.out_of_reach lists {', '.join(share.name for share in reach)}, "
                                f"which a size keeps; take it off the list")
            near = nearest([item for item in (near, (far, power, _key(entry), entry, predictions)) if item])
        if found:
            best = least_power(found)
            return best[2], best[3], held
    if near:
        return near[3], near[4], held
    raise shared.shortfall(closest, held)


def _settle(spec, entry, corners, biases, fits, held):
    """The candidate with its discharge and network chosen: the least discharge current whose time over
    threshold holds, then the smallest network whose baseline holds (both at every corner). Both hang on
    the power level far more than on the input devices and capacitors, so size() settles once a level. Where
    none holds, the largest current and area are kept, and the share fails in size()."""
    by_name = {share.name: share for share in held}

    def keeps(candidate, name):
        predictions = _predict(spec, candidate, corners, biases, fits)
        return predictions is not None and worst([by_name[name]], predictions)[name][0] >= 1

    unit = currents(spec, entry)["unit"]
    choices = _discharge_choices(unit)
    for fingers in sorted(choices, reverse=True):
        entry = dataclasses.replace(entry, discharge_fingers=fingers)
        if keeps(entry, "tot_10fc"):
            break
    networks = sorted(itertools.product(NETWORK, NETWORK),
                      key=lambda pair: (pair[0][0] * pair[0][1] + pair[1][0] * pair[1][1], pair))
    for pair, mirror in networks:
        entry = dataclasses.replace(entry, pair=pair, mirror=mirror)
        if keeps(entry, "baseline"):
            break
    return entry


def _predict(spec, entry, corners, biases, fits):
    try:
        return {name: evaluate(spec, entry, corner, biases[name], fits) for name, corner in corners.items()}
    except SizeError:
        return None


def _key(entry):
    """Silicon first: the drawn gate and MIM area, then the fields in order."""
    area = (entry.input_fingers * entry.input_l + entry.pmos_fingers * entry.pmos_l
            + entry.pair[0] * entry.pair[1] + entry.mirror[0] * entry.mirror[1] + (entry.cc + entry.cf) * 5e14)
    return (round(area, 6), dataclasses.astuple(entry))


def _probe(spec, reference_fingers, pmos_fingers, cf):
    """A candidate of one power level with MNX's most fingers, which the level's unit allows."""
    fingers = max(_discharge_choices(spec.iref / reference_fingers), default=DISCHARGE_FINGERS[-1])
    return Candidate(0.18, 1, 1.0, pmos_fingers, reference_fingers, 1, 1, (1, 1.0), (1, 1.0), fingers, cf, 0.0)


def _levels(spec):
    """(reference fingers, MP1 fingers) near the power share, cheapest first. The supply current depends
    on these, on MNX's fingers through MND's loop by under 1 %, and on how fully MP1 copies the diode, which
    is alike for neighbouring levels, so the first level with a feasible candidate holds about the least
    power."""
    levels = []
    for reference_fingers, pmos_fingers in itertools.product(REFERENCE_FINGERS, PMOS_FINGERS):
        supply = currents(spec, _probe(spec, reference_fingers, pmos_fingers, 0.0))["supply"]
        if spec.vdd * supply <= spec.power_share * LEVEL_SLACK:
            levels.append((round(supply, 15), reference_fingers, pmos_fingers))
    return [level[1:] for level in sorted(levels)]


def _candidates(spec, biases, cf, level):
    """Every candidate of one power level, with the smallest network and discharge for _settle to raise."""
    reference_fingers, pmos_fingers = level
    flow = currents(spec, _probe(spec, reference_fingers, pmos_fingers, cf))
    choices = _discharge_choices(flow["unit"])
    if not choices:
        return
    try:
        cascode_n = _fingers(biases[NMOS], flow["core"], CASCODE_GM_ID["n"])
        cascode_p = _fingers(biases[PMOS], flow["core"], CASCODE_GM_ID["p"])
    except SizeError:
        return
    for input_l, gm_id in itertools.product(INPUT_LENGTHS, INPUT_GM_ID):
        try:
            density = biases[NMOS].gm_id_density(input_l, VDS_INPUT, 0.0, gm_id)
        except SizeError:
            continue
        input_fingers = max(1, round(flow["core"] / density / FINGER_UM))
        for pmos_l in PMOS_LENGTHS:
            try:
                gate = biases[PMOS].point(pmos_l, VDS_PMOS_INPUT, 0.0, flow["core"] / pmos_fingers)["CGG"]
            except SizeError:
                continue
            for coupling, feedback in itertools.product(COUPLINGS, FEEDBACK_STEPS):
                cc = coupling * (gate * pmos_fingers + spec.wiring["inp_ff"])
                yield Candidate(input_l, input_fingers, pmos_l, pmos_fingers, reference_fingers, cascode_n,
                                cascode_p, NETWORK[0], NETWORK[0], max(choices), cf * feedback, cc)


def _fingers(bias, current, gm_id):
    density = bias.gm_id_density(CASCODE_L, VDS_CASCODE, 0.0, gm_id)
    return max(1, round(current / density / FINGER_UM))


def _discharge_choices(unit):
    """MNX finger counts that give a discharge of 30 to 120 nA."""
    return [fingers for fingers in DISCHARGE_FINGERS if 30e-9 <= unit / fingers <= 120e-9]


def parameters(candidate):
    """The xschem parameters of csa ({key: um or finger count}), snapped to the grid."""
    unit = (FINGER_UM, candidate.pmos_l)
    values = {
        "mn1": (candidate.input_fingers * FINGER_UM, candidate.input_l, candidate.input_fingers),
        "mn2": (candidate.cascode_n_fingers * FINGER_UM, CASCODE_L, candidate.cascode_n_fingers),
        "mp1": (candidate.pmos_fingers * FINGER_UM, candidate.pmos_l, candidate.pmos_fingers),
        "mp2": (candidate.cascode_p_fingers * FINGER_UM, CASCODE_L, candidate.cascode_p_fingers),
        "mpref": (candidate.reference_fingers * FINGER_UM, candidate.pmos_l, candidate.reference_fingers),
        "mpa": unit,
        "mpx": unit,
        "mnk": (candidate.pair[0] * FINGER_UM, candidate.pair[1], candidate.pair[0]),
        "mpk": (candidate.mirror[0] * FINGER_UM, candidate.mirror[1], candidate.mirror[0]),
        "mnx": (BIAS_W * candidate.discharge_fingers, DISCHARGE_L, candidate.discharge_fingers),
    }
    values.update(FIXED)
    found = snapped(values)
    for key, capacitance in (("cf", candidate.cf), ("cc", candidate.cc), ("cn", DECOUPLING), ("cp", DECOUPLING)):
        found[f"{key}_w"] = found[f"{key}_l"] = _side(capacitance)
    return found


GENERATOR = "whittle size afe (whittle/size/csa.py)"
ORDER = ["mn1", "mn2", "mp1", "mp2", "mpref", "mpr", "mpd", "mnd", "mpa", "mncn", "mnb", "mpcp", "mpx", "mnx", "mnkt",
         "mnk", "mpk", "cf", "cc", "cn", "cp"]


def tcl(values, spec_path):
    """xschem/csa.tcl: the array that xschem's netlist and the layout both read."""
    return shared.tcl(values, spec_path, GENERATOR, "csa", ORDER)
