"""whittle size afe, the discriminator: sized after the CSA, from the CSA's gain and slope at each corner.

Every candidate of a small grid (pair length and fingers, mirror load, tail and second-stage currents as
unit fingers of the reference diode MPB) is predicted at every corner. The least supply power that keeps
every share of the disc wins, or, where the spec lists the offset as out of reach, the least offset among
the candidates that keep the rest. A pair whose input capacitance passes the CSA's load is kept aside:
when no candidate keeps that share, the least capacitance wins and the CSA is sized again for it.
"""

from __future__ import annotations

import dataclasses
import itertools
import math

from whittle import predict
from whittle.size import afe

PAIR, LOAD, BIAS = "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"

# bias points of the table lookups
VDS_PAIR = 0.5  # tail about 1.15 V over load_in at the diode's 0.65 V
VDS_LOAD = 0.65  # the mirror's diode
VDS_STAGE = 0.9  # the second stage and the inverter switch at half the rail

# Devices the search does not size. MN5 is small so that the pair's tail current lifts its gate quickly;
# the inverter is the smallest that drives a digital load.
BIAS_L = 2.0
STAGE = (1.0, 0.5)  # MN5: one finger, W and L in um
INVERTER = {"mp6": (1.0, 0.15), "mn6": (0.42, 0.15)}
HEADROOM_V = 0.1  # the pair's VSD over the load's VGS keeps 4 kT/q: saturated in weak inversion
NOISE_LOW = 1e6  # Hz: slower noise moves the threshold of every pulse alike (pulses about 150 ns apart)
GAIN_RESOLUTION = 10  # the overdrive that swings the output is a tenth of the threshold's step

# the search grid
PAIR_LENGTHS = (0.5, 0.7, 1.0, 1.5, 2.0)
PAIR_FINGERS = range(2, 33, 2)  # even: the common centroid draws each device as two halves
LOADS = ((1, 2.0), (2, 2.0), (1, 4.0), (2, 4.0), (4, 4.0), (8, 2.0), (8, 4.0), (16, 4.0))  # (fingers, L) of MN3 and MN4
TAIL_FINGERS = range(1, 6)
STAGE_FINGERS = range(1, 4)


@dataclasses.dataclass(frozen=True)
class Candidate:
    pair_l: float
    pair_fingers: int
    load: tuple  # (fingers, L)
    tail_fingers: int
    stage_fingers: int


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
    pair = biases[PAIR].point(candidate.pair_l, VDS_PAIR, 0.0, half / candidate.pair_fingers)
    load = biases[LOAD].point(load_l, VDS_LOAD, 0.0, half / fingers)
    stage = biases[LOAD].point(STAGE[1], VDS_STAGE, 0.0, flow["stage"] / STAGE[0])
    stage_load = biases[BIAS].point(BIAS_L, VDS_STAGE, 0.0, flow["stage"] / candidate.stage_fingers)
    inverter = sum(biases[device].data.look_up("CGG", L=size[1], VDS=VDS_STAGE, VSB=0.0, VGS=VDS_STAGE) * size[0]
                   for device, size in ((BIAS, INVERTER["mp6"]), (LOAD, INVERTER["mn6"])))
    gm_pair = pair["GM"] * candidate.pair_fingers
    gm_load = load["GM"] * fingers

    avt_pair, abeta_pair = fits[PAIR]
    avt_load, abeta_load = fits[LOAD]
    area_pair = candidate.pair_fingers * afe.FINGER_UM * candidate.pair_l
    area_load = fingers * afe.FINGER_UM * load_l
    offset = predict.pair_offset(avt_pair, area_pair, avt_load, area_load, gm_pair, gm_load, abeta_pair,
                                 abeta_load, half / gm_pair)
    gain_v_c = csa["sensitivity_mv_fc"] * 1e12
    slope = csa["slope_mv_ns"] * 1e6

    node = (stage["CGG"] * STAGE[0] + load["CDD"] * fingers + pair["CDD"] * candidate.pair_fingers)
    drive = inverter + stage["CDD"] * STAGE[0] + stage_load["CDD"] * candidate.stage_fingers
    first, window = predict.steering(gm_pair, flow["tail"], node, stage["VGS"], slope)
    delay = first + drive * spec.vdd / 2 / flow["stage"]
    white = 2 * (pair["STH"] * candidate.pair_fingers + load["STH"] * fingers) / gm_pair**2
    flicker = 2 * (pair["SFL"] * candidate.pair_fingers + load["SFL"] * fingers) / gm_pair**2
    noise = predict.comparator_noise(white, flicker, window, NOISE_LOW)
    gain = (gm_pair / (pair["GDS"] * candidate.pair_fingers + load["GDS"] * fingers)
            * stage["GM"] / (stage["GDS"] + stage_load["GDS"] * candidate.stage_fingers))
    step = spec.threshold * gain_v_c
    tot_charge = predict.time_over_threshold(spec.charge, spec.threshold, csa["discharge_na"] * 1e-9,
                                             csa["rise_ns"] * 1e-9)
    return {
        "disc_offset_mv": offset * 1e3,
        "disc_offset_e": offset / (gain_v_c * predict.Q),
        "disc_input_ff": predict.pair_input(pair["CGG"] * candidate.pair_fingers, pair["CGD"] * candidate.pair_fingers,
                                            gm_pair, gm_load) * 1e15,
        "disc_delay_ns": delay * 1e9,
        "disc_delay_share": delay / tot_charge,
        "disc_noise_mv": noise * 1e3,
        "disc_jitter_ps": predict.jitter(noise, slope) * 1e12,
        "disc_gain": gain,
        "disc_resolution": GAIN_RESOLUTION * spec.vdd / gain / step,
        "disc_power_uw": predict.power(spec.vdd, [flow["supply"]]) * 1e6,
        "disc_headroom_v": spec.vbl + pair["VGS"] - load["VGS"],
        "pair_gm_us": gm_pair * 1e6,
        "points": {"MP1": (pair, candidate.pair_fingers), "MN3": (load, fingers), "MN5": (stage, 1),
                   "MP5": (stage_load, candidate.stage_fingers)},
    }


def shares(spec):
    """The disc's shares of architecture section 3.5, each at its worst corner."""
    held = [
        afe.Share("disc_offset", "disc_offset_e", spec.offset_share, "max", "e-", afe.MISMATCH_CORNERS),
        afe.Share("disc_jitter", "disc_jitter_ps", spec.disc_jitter_share * 1e12, "max", "ps"),
        afe.Share("disc_input", "disc_input_ff", spec.disc_input * 1e15, "max", "fF"),
        afe.Share("disc_power", "disc_power_uw", spec.disc_power_share * 1e6, "max", "uW"),
        afe.Share("disc_delay", "disc_delay_share", 1 / spec.margin, "max", "of the 2 fC width"),
        afe.Share("disc_gain", "disc_resolution", 1 / spec.margin, "max", "of the step"),
        afe.Share("disc_headroom", "disc_headroom_v", HEADROOM_V * spec.margin, "min", "V"),
    ]
    return [dataclasses.replace(share, reach=share.name in spec.out_of_reach) for share in held]


def size(spec, folder, csa_predictions):
    """(Candidate, predictions per corner, shares) of the disc behind the CSA's predictions. Where no
    candidate keeps the input capacitance, the one with the least capacitance that keeps the rest."""
    corners = {name: corner for name, corner in afe.corners_of(spec).items() if name in csa_predictions}
    biases = afe.load_tables(folder, corners)
    fits = afe.read_fits(folder)
    held = shares(spec)
    hard = [share for share in held if not share.reach and share.name != "disc_input"]
    reach = [share for share in held if share.reach]
    capacity = next(share for share in held if share.name == "disc_input")
    typical = "tt" if "tt" in corners else next(iter(corners))

    found, near, heavy, closest = [], None, None, None
    for entry in _candidates():
        predictions = _predict(spec, entry, corners, biases, fits, csa_predictions)
        if predictions is None:
            continue
        margins = afe.worst(hard, predictions)
        least = min(margin for margin, _ in margins.values())
        if closest is None or least > closest[0]:
            closest = (least, margins)
        if least < 1:
            continue
        power = predictions[typical]["disc_power_uw"]
        load = max(figures["disc_input_ff"] for figures in predictions.values())
        if afe.worst([capacity], predictions)["disc_input"][0] < 1:
            if heavy is None or (load, power, _key(entry)) < heavy[:3]:
                heavy = (load, power, _key(entry), entry, predictions)
            continue
        if not reach:
            found.append((power, _key(entry), entry, predictions))
            continue
        far = min(margin for margin, _ in afe.worst(reach, predictions).values())
        # Judge the offset in steps of 5 % of its share: a few percent of it is not worth power or area
        far = math.floor(far * 20) / 20
        if far >= 1:
            raise afe.SizeError(f"{spec.path}: shares.out_of_reach lists {', '.join(share.name for share in reach)}, "
                                f"which a size keeps; take it off the list")
        near = afe.nearest([item for item in (near, (far, power, _key(entry), entry, predictions)) if item])
    if found:
        best = afe.least_power(found)
        return best[2], best[3], held
    if near:
        return near[3], near[4], held
    if heavy:
        return heavy[3], heavy[4], held
    if closest is None:
        raise afe.SizeError("no disc candidate of the grid has an operating point inside the tables")
    name, (margin, corner) = min(closest[1].items(), key=lambda item: item[1][0])
    share = next(share for share in held if share.name == name)
    reached = share.bound / margin if share.sense == "max" else share.bound * margin
    raise afe.SizeError(f"no disc size keeps every share: at best {name} reaches {reached:.4g} {share.unit} at "
                        f"{corner} against {share.bound:.4g} ({100 * (1 - margin):.1f} % short)")


def channel(spec, folder):
    """(spec, (csa Candidate, predictions, shares), (disc Candidate, predictions, shares)). When the disc
    loads the CSA with more than the spec's disc input, the CSA is sized again for the disc's capacitance,
    and the disc behind it; the spec returned carries the load that both were sized with."""
    csa = afe.size(spec, folder)
    disc = size(spec, folder, csa[1])
    load = max(figures["disc_input_ff"] for figures in disc[1].values()) * 1e-15
    if load > spec.disc_input:
        spec = dataclasses.replace(spec, disc_input=math.ceil(load * 1e16) / 1e16)
        csa = afe.size(spec, folder)
        disc = size(spec, folder, csa[1])
    return spec, csa, disc


def _predict(spec, entry, corners, biases, fits, csa_predictions):
    try:
        return {name: evaluate(spec, entry, corner, biases[name], fits, csa_predictions[name])
                for name, corner in corners.items()}
    except afe.SizeError:
        return None


def _key(entry):
    """Silicon first: the drawn gate area, then the fields in order."""
    area = entry.pair_fingers * entry.pair_l + entry.load[0] * entry.load[1]
    return (round(area, 6), dataclasses.astuple(entry))


def _candidates():
    for tail, stage, pair_l, pair_fingers, load in itertools.product(TAIL_FINGERS, STAGE_FINGERS, PAIR_LENGTHS,
                                                                     PAIR_FINGERS, LOADS):
        yield Candidate(pair_l, pair_fingers, load, tail, stage)


def parameters(candidate):
    """The xschem parameters of disc ({key: um or finger count}), snapped to the grid."""
    values = {
        "mpb": (afe.FINGER_UM, BIAS_L),
        "mpt": (candidate.tail_fingers * afe.FINGER_UM, BIAS_L, candidate.tail_fingers),
        "mp1": (candidate.pair_fingers * afe.FINGER_UM, candidate.pair_l, candidate.pair_fingers),
        "mn3": (candidate.load[0] * afe.FINGER_UM, candidate.load[1], candidate.load[0]),
        "mp5": (candidate.stage_fingers * afe.FINGER_UM, BIAS_L, candidate.stage_fingers),
        "mn5": (STAGE[0], STAGE[1], 1),
        **INVERTER,
    }
    return afe.snapped(values)


ORDER = ["mpb", "mpt", "mp1", "mn3", "mp5", "mn5", "mp6", "mn6"]


def tcl(values, spec_path):
    """xschem/disc.tcl: the array that xschem's netlist and the layout both read."""
    return afe.tcl(values, spec_path, "disc", ORDER, ("# MP2 and MN4 take the sizes of MP1 and MN3.",))
