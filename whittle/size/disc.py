"""The discriminator: sized after the CSA, from the CSA's gain, slope and noise at each corner.

Every candidate of a small grid (pair, mirror load, gain stage, and the tail and the gain stage's current as
unit fingers of the reference diode MPB) is predicted at every corner, its decision by integrating the
pair's current onto load_vth through the mirror's pole and then the gain stage onto drive
(predict.decision). The least supply power that keeps every share wins; where the spec lists shares as out
of reach, the candidate that comes nearest to the two rows' shares. A pair whose input capacitance passes
the CSA's load is kept aside: when no candidate keeps that share, the least capacitance wins and the CSA
is sized again for it.
"""

from __future__ import annotations

import dataclasses
import functools
import itertools
import math

import numpy as np

from whittle import predict
from whittle.size import shared

PAIR, LOAD, BIAS = "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"

# bias points of the table lookups
VDS_PAIR = 0.5  # tail about 1.15 V over load_in at the diode's 0.65 V
VDS_STAGE = 0.9  # the gain stage and the inverter switch at half the rail

# Devices the search does not size. The inverter is the smallest that drives a digital load.
BIAS_L = 2.0
STAGE_L = 0.5  # MN5: short, so that the pair lifts its gate quickly
INVERTER = {"mp6": (1.0, 0.15), "mn6": (0.42, 0.15)}
HEADROOM_V = 0.1  # the pair's VSD over the load's VGS keeps 4 kT/q: saturated in weak inversion
NOISE_LOW = 1e6  # Hz: slower noise moves the threshold of every pulse alike (pulses about 150 ns apart)
GAIN_RESOLUTION = 10  # the overdrive that swings the output is a tenth of the threshold's step
ROW_SHARES = ("threshold_sigma", "channel_jitter")  # the shares of the threshold and jitter rows

# the search grid
PAIR_LENGTHS = (0.5, 0.7, 1.0, 1.5)
PAIR_FINGERS = range(4, 33, 4)  # even: the common centroid draws each device as two halves
LOADS = tuple(itertools.product((1, 2, 4, 8), (0.5, 1.0, 2.0, 4.0)))  # (fingers, L) of MN3 and MN4
TAIL_FINGERS = range(1, 6)
STAGE_FINGERS = range(1, 4)  # MP5, the gain stage's current
GAIN_FINGERS = (2,)  # MN5: its threshold sits about 40 mV under one finger's, so load_vth climbs less


@dataclasses.dataclass(frozen=True)
class Candidate:
    pair_l: float
    pair_fingers: int
    load: tuple  # (fingers, L) of MN3 and MN4
    tail_fingers: int
    stage_fingers: int
    gain_fingers: int = 1


def currents(spec, candidate):
    """Branch currents (A): MPT and MP5 copy the reference diode's one finger."""
    tail = spec.idisc * candidate.tail_fingers
    stage = spec.idisc * candidate.stage_fingers
    return {"reference": spec.idisc, "tail": tail, "stage": stage, "supply": spec.idisc + tail + stage}


def evaluate(spec, candidate, corner, biases, fits, csa):
    """Every predicted figure of the disc at one corner, from that corner's CSA predictions (csa)."""
    flow = currents(spec, candidate)
    half = flow["tail"] / 2
    fingers, load_l = candidate.load
    per_finger = half / fingers
    pair = biases[PAIR].point(candidate.pair_l, VDS_PAIR, 0.0, half / candidate.pair_fingers)
    load = biases[LOAD].point(load_l, biases[LOAD].diode(load_l, per_finger), 0.0, per_finger)
    stage = biases[LOAD].point(STAGE_L, VDS_STAGE, 0.0, flow["stage"] / candidate.gain_fingers)
    stage_load = biases[BIAS].point(BIAS_L, VDS_STAGE, 0.0, flow["stage"] / candidate.stage_fingers)
    inverter = _inverter(biases[BIAS], biases[LOAD])
    gm_pair = pair["GM"] * candidate.pair_fingers
    gm_load = load["GM"] * fingers

    # offset: the pair and the mirror load
    avt_pair, abeta_pair = fits[PAIR]
    avt_load, abeta_load = fits[LOAD]
    area_pair = candidate.pair_fingers * shared.FINGER_UM * candidate.pair_l
    area_load = fingers * shared.FINGER_UM * load_l
    offset = predict.mirror_offset(pair["GM"] / pair["ID"], avt_pair, abeta_pair, area_pair,
                                   [(load["GM"] / load["ID"], avt_load, abeta_load, area_load, area_load)])
    gain_v_c = csa["sensitivity_mv_fc"] * 1e12
    slope = csa["slope_mv_ns"] * 1e6

    # nodes: load_in holds both mirror gates, load_vth integrates, drive follows MN5
    wiring = spec.disc_wiring
    c_load_in = (pair["CDD"] * candidate.pair_fingers + (2 * load["CGG"] + load["CDD"]) * fingers
                 + wiring["load_in_ff"] + spec.dac_drain)
    c_load_vth = (pair["CDD"] * candidate.pair_fingers + load["CDD"] * fingers + stage["CGG"] * candidate.gain_fingers
                  + wiring["load_vth_ff"] + spec.dac_drain)
    c_drive = (stage["CDD"] * candidate.gain_fingers + stage_load["CDD"] * candidate.stage_fingers + inverter["CGG"]
               + wiring["drive_ff"])
    tau_mirror = c_load_in / gm_load

    # the decision on a 2 fC pulse through the 0.5 fC level, load_vth rising from its rest to MN5's threshold
    step = spec.charge * gain_v_c
    level = spec.threshold * gain_v_c
    rise = (step - level) / slope
    rest = _rest(biases[LOAD], load_l, flow["tail"], fingers, math.tanh(gm_pair * level / flow["tail"]))
    second = (flow["stage"], stage["ID"] / stage["GM"], c_drive, spec.vdd / 2, spec.vdd - stage["VGS"])
    decided = predict.decision(step, level, rise, gm_pair, flow["tail"], tau_mirror, c_load_vth,
                               stage["VGS"] - rest, second)
    if decided is None:
        raise shared.SizeError(f"drive never reaches the inverter's threshold at {corner}")

    # noise: the pair's and the load's drain noise at the input
    white = 2 * (pair["STH"] * candidate.pair_fingers + load["STH"] * fingers) / gm_pair**2
    flicker = 2 * (pair["SFL"] * candidate.pair_fingers + load["SFL"] * fingers) / gm_pair**2
    disc_noise = predict.comparator_noise(white, flicker, decided.window, NOISE_LOW)
    slow = flicker * math.log(max(1 / (2 * decided.window) / NOISE_LOW, 1.0))
    own = math.sqrt(white * decided.white_per_psd**2 + slow * decided.slow_per_volt**2)
    # The network's and the flicker noise at csa_out are slow against the decision: they count as a
    # constant over it, and only the core's white noise decorrelates over the CSA's rise.
    fast = csa["noise_white_mv"] * 1e-3 * decided.csa_per_volt
    steady = math.hypot(csa["noise_network_mv"], csa["noise_flicker_mv"]) * 1e-3 * decided.slow_per_volt
    scale = csa["noise_mv"] / math.hypot(csa["noise_white_mv"], csa["noise_network_mv"], csa["noise_flicker_mv"])
    spread = math.hypot(scale * fast, scale * steady, own)
    over_slope = math.hypot(csa["noise_mv"] * 1e-3, disc_noise) / slope

    gain = (gm_pair / (pair["GDS"] * candidate.pair_fingers + load["GDS"] * fingers)
            * stage["GM"] * candidate.gain_fingers / (stage["GDS"] * candidate.gain_fingers
                                                      + stage_load["GDS"] * candidate.stage_fingers)
            * inverter["GM"] / inverter["GDS"])
    disc_offset_e = offset / (gain_v_c * predict.Q)
    return {
        "disc_offset_mv": offset * 1e3,
        "disc_offset_e": disc_offset_e,
        "threshold_e": math.hypot(csa["baseline_e"], disc_offset_e),
        "disc_input_ff": predict.pair_input(pair["CGG"] * candidate.pair_fingers, pair["CGD"] * candidate.pair_fingers,
                                            gm_pair, gm_load) * 1e15,
        "disc_delay_ns": decided.delay * 1e9,
        "disc_window_ns": decided.window * 1e9,
        "mirror_pole_ns": tau_mirror * 1e9,
        "pole_over_rise": tau_mirror / (csa["rise_ns"] * 1e-9),
        "load_vth_ff": c_load_vth * 1e15,
        "drive_ff": c_drive * 1e15,
        "disc_noise_mv": disc_noise * 1e3,
        "disc_jitter_ps": own * 1e12,
        "channel_jitter_ps": spread * 1e12,
        "decision_spread": spread / over_slope,
        "disc_gain": gain,
        "disc_resolution": GAIN_RESOLUTION * spec.vdd / gain / (spec.threshold * gain_v_c),
        "disc_power_uw": predict.power(spec.vdd, [flow["supply"]]) * 1e6,
        "disc_headroom_v": spec.vbl + pair["VGS"] - load["VGS"],
        "pair_gm_us": gm_pair * 1e6,
        "points": {"MP1": (pair, candidate.pair_fingers), "MN3": (load, fingers),
                   "MN5": (stage, candidate.gain_fingers), "MP5": (stage_load, candidate.stage_fingers)},
    }


REST_VDS = (0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3)  # V: where load_vth may rest


def _rest(bias, length, tail, fingers, steered):
    """load_vth at rest (V): MN4 copies MP1's larger share of the tail (1 + steered) / 2 and falls into
    triode until it passes MP2's smaller share."""
    gate = bias.diode(length, tail * (1 + steered) / 2 / fingers)
    wanted = tail * (1 - steered) / 2 / fingers
    passed = [bias.current(length, vds, 0.0, gate) for vds in REST_VDS]
    return float(np.interp(wanted, passed, REST_VDS))


@functools.lru_cache(maxsize=None)
def _inverter(pmos, nmos):
    """{CGG, GM, GDS} of the output inverter, both devices summed, at half the rail."""
    return {column: sum(bias.data.look_up(column, L=size[1], VDS=VDS_STAGE, VSB=0.0, VGS=VDS_STAGE) * size[0]
                        for bias, size in ((pmos, INVERTER["mp6"]), (nmos, INVERTER["mn6"])))
            for column in ("CGG", "GM", "GDS")}


def shares(spec):
    """The disc's shares of architecture section 3.5, each at its worst corner."""
    jitter_row = shared.read_limits(spec.limits)["jitter"][0]
    held = [
        shared.Share("channel_jitter", "channel_jitter_ps", jitter_row / spec.margin, "max", "ps"),
        shared.Share("disc_offset", "disc_offset_e", spec.offset_share, "max", "e-", shared.MISMATCH_CORNERS),
        shared.Share("threshold_sigma", "threshold_e", spec.threshold_share, "max", "e-", shared.MISMATCH_CORNERS),
        shared.Share("disc_jitter", "disc_jitter_ps", spec.disc_jitter_share * 1e12, "max", "ps"),
        shared.Share("disc_decision", "decision_spread", spec.decision_spread, "max", "of noise over slope"),
        shared.Share("disc_pole", "pole_over_rise", 1.0, "max", "of the CSA's rise"),
        shared.Share("disc_input", "disc_input_ff", spec.disc_input * 1e15, "max", "fF"),
        shared.Share("disc_power", "disc_power_uw", spec.disc_power_share * 1e6, "max", "uW"),
        shared.Share("disc_gain", "disc_resolution", 1 / spec.margin, "max", "of the step"),
        shared.Share("disc_headroom", "disc_headroom_v", HEADROOM_V * spec.margin, "min", "V"),
    ]
    return [dataclasses.replace(share, reach=share.name in spec.out_of_reach) for share in held]


def size(spec, folder, csa_predictions):
    """(Candidate, predictions per corner, shares) of the disc behind the CSA's predictions. Where no
    candidate keeps the input capacitance, the one with the least capacitance that keeps the rest."""
    corners = {name: corner for name, corner in shared.corners_of(spec).items() if name in csa_predictions}
    biases = shared.load_tables(folder, corners)
    fits = shared.read_fits(folder)
    held = shares(spec)
    hard = [share for share in held if not share.reach and share.name != "disc_input"]
    reach = [share for share in held if share.reach]
    capacity = next(share for share in held if share.name == "disc_input")
    typical = "tt" if "tt" in corners else next(iter(corners))

    found, near, heavy, closest = [], None, None, None
    for entry in _candidates():
        # a supply past the power share needs no prediction
        supply = predict.power(spec.vdd, [currents(spec, entry)["supply"]])
        if supply > spec.disc_power_share:
            margin = spec.disc_power_share / supply
            if closest is None or margin > closest[0]:
                closest = (margin, {"disc_power": (margin, typical)})
            continue
        predictions = _predict(spec, entry, corners, biases, fits, csa_predictions, hard)
        if predictions is None:
            continue
        margins = shared.worst(hard, predictions)
        least = min(margin for margin, _ in margins.values())
        if closest is None or least > closest[0]:
            closest = (least, margins)
        if least < 1 or len(predictions) < len(corners):
            continue
        power = predictions[typical]["disc_power_uw"]
        load = max(figures["disc_input_ff"] for figures in predictions.values())
        if shared.worst([capacity], predictions)["disc_input"][0] < 1:
            if heavy is None or (load, power, _key(entry)) < heavy[:3]:
                heavy = (load, power, _key(entry), entry, predictions)
            continue
        if not reach:
            found.append((power, _key(entry), entry, predictions))
            continue
        margins = shared.worst(reach, predictions)
        far = nearness({name: margin for name, (margin, _) in margins.items()})
        if min(margin for margin, _ in margins.values()) >= 1:
            raise shared.SizeError(f"{spec.path}: shares.out_of_reach lists {', '.join(share.name for share in reach)}, "
                                f"which a size keeps; take it off the list")
        near = shared.nearest([item for item in (near, (far, power, _key(entry), entry, predictions)) if item])
    if found:
        best = shared.least_power(found)
        return best[2], best[3], held
    if near:
        return near[3], near[4], held
    if heavy:
        return heavy[3], heavy[4], held
    raise shared.shortfall(closest, held, "disc")


def nearness(margins):
    """How near a candidate comes to the shares out of reach ({name: margin}), as a whole number of steps
    of 5 %. Offset and timing trade against each other, so the two rows' shares, the untrimmed threshold
    and the channel's spread, are judged together by the geometric mean of their margins (each at most
    1); the other shares out of reach are parts of these two. A few percent is not worth power or area."""
    judged = [min(margins[name], 1.0) for name in ROW_SHARES if name in margins]
    judged = judged or [min(margin, 1.0) for margin in margins.values()]
    return math.floor(math.log(math.prod(judged)) / len(judged) / math.log(1.05))




def _predict(spec, entry, corners, biases, fits, csa_predictions, hard):
    """Predictions at every corner, ss first; stops at the first corner where a hard share fails."""
    found = {}
    for name in sorted(corners, key=lambda name: name != "ss"):
        try:
            found[name] = evaluate(spec, entry, corners[name], biases[name], fits, csa_predictions[name])
        except shared.SizeError:
            return None
        kept = [share.margin(found[name][share.figure]) >= 1 for share in hard
                if not share.corners or name in share.corners]
        if not all(kept):
            break
    return {name: found[name] for name in corners if name in found}


def _key(entry):
    """Silicon first: the drawn gate area, then the fields in order."""
    area = entry.pair_fingers * entry.pair_l + entry.load[0] * entry.load[1]
    return (round(area, 6), dataclasses.astuple(entry))


def _candidates():
    for tail, stage, gain, pair_l, pair_fingers, load in itertools.product(
            TAIL_FINGERS, STAGE_FINGERS, GAIN_FINGERS, PAIR_LENGTHS, PAIR_FINGERS, LOADS):
        yield Candidate(pair_l, pair_fingers, load, tail, stage, gain)


def parameters(candidate):
    """The xschem parameters of disc ({key: um or finger count}), snapped to the grid."""
    values = {
        "mpb": (shared.FINGER_UM, BIAS_L),
        "mpt": (candidate.tail_fingers * shared.FINGER_UM, BIAS_L, candidate.tail_fingers),
        "mp1": (candidate.pair_fingers * shared.FINGER_UM, candidate.pair_l, candidate.pair_fingers),
        "mn3": (candidate.load[0] * shared.FINGER_UM, candidate.load[1], candidate.load[0]),
        "mp5": (candidate.stage_fingers * shared.FINGER_UM, BIAS_L, candidate.stage_fingers),
        "mn5": (candidate.gain_fingers * shared.FINGER_UM, STAGE_L, candidate.gain_fingers),
        **INVERTER,
    }
    return shared.snapped(values)


GENERATOR = "whittle size afe (whittle/size/disc.py)"
ORDER = ["mpb", "mpt", "mp1", "mn3", "mp5", "mn5", "mp6", "mn6"]


def tcl(values, spec_path):
    """xschem/disc.tcl: the array that xschem's netlist and the layout both read."""
    return shared.tcl(values, spec_path, GENERATOR, "disc", ORDER, ("# MP2 and MN4 take the sizes of MP1 and MN3.",))
