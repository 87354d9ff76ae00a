"""whittle size afe: the CSA sized from the gm/ID tables and the Pelgrom fit against its channel shares.

Every candidate of a small grid (reference mirror and core current, input devices, coupling and
feedback capacitors, Krummenacher pair and mirror, discharge ratio) is predicted at every corner from
that corner's tables. The candidate with the least supply power whose worst corner keeps every share of
architecture section 3.5 wins, or, where the spec lists shares as out of reach, the one nearest to them.
The bias branches are unit fingers of the reference diode, so the core and discharge currents stay
fixed ratios of iref at every corner.
"""

from __future__ import annotations

import dataclasses
import functools
import itertools
import math
import pathlib
import tomllib

import numpy as np
import pandas as pd

from whittle import kit, predict, table, template

FINGER_UM = 1.0  # the tables' finger width; every table-sized device draws whole fingers of it (DR-12)
GRID_UM = 0.005  # the layout's grid

# bias points of the table lookups
VDS_INPUT = 0.4  # MN1's drain, one cascode VGS under vcn (0.14 to 0.21 V in the committed csa's .op)
VDS_PMOS_INPUT = 0.3  # MP1 keeps about 0.26 V under its cascode (doc/csa.md)
DIODE_GUESS_V = 0.6  # first VDS of the reference diode, which settles at its own VGS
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
MISMATCH_CORNERS = ("tt", "ss", "ff")  # the corners of the threshold row, which the baseline share serves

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

# devices as the tables know them
NMOS, PMOS, LVT, PLVT = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
DEVICES = (NMOS, PMOS, LVT, PLVT)


class SizeError(Exception):
    """A spec, table or fit that cannot serve, or shares that no size meets."""


@dataclasses.dataclass(frozen=True)
class Spec:
    path: str
    limits: str
    detector: float
    charge: float
    threshold: float
    tot_charge: float
    vdd: float
    iref: float
    vbl: float
    margin: float
    power_share: float
    jitter_share: float
    baseline_share: float
    core_sigma_share: float
    disc_input: float
    wiring: dict
    idisc: float
    offset_share: float
    disc_jitter_share: float
    disc_power_share: float
    threshold_share: float = 0.0
    decision_spread: float = 0.0
    disc_wiring: dict = dataclasses.field(default_factory=dict)  # F on the disc's load_in, load_vth and drive
    dac_drain: float = 0.0  # F of the trim DAC's drains on each of the disc's load nodes
    out_of_reach: tuple = ()
    core_range: tuple = ()  # (least, greatest) supply power of any mismatch sample at tt, W


def read_spec(path):
    """The spec file as a Spec; a missing file or field stops with one line naming it."""
    path = pathlib.Path(path)
    data = _read_toml(path)

    def number(section, key):
        try:
            value = data[section][key]
        except (KeyError, TypeError):
            raise SizeError(f"{path}: field {section}.{key} is missing") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizeError(f"{path}: field {section}.{key} = {value!r} is not a positive number")
        return float(value)

    if data.get("block") != "afe":
        raise SizeError(f"{path}: field block = {data.get('block')!r}; this command sizes block 'afe'")
    limits = data.get("limits")
    if not isinstance(limits, str):
        raise SizeError(f"{path}: field limits (the limits file) is missing")
    wiring = {key: number("wiring", key) * 1e-15 for key in ("in_ff", "inp_ff", "out_ff", "feedback_ff")}
    spec = Spec(str(path), limits, number("sensor", "detector_ff") * 1e-15, number("sensor", "charge_fc") * 1e-15,
                number("sensor", "threshold_fc") * 1e-15, number("sensor", "tot_charge_fc") * 1e-15,
                number("operating", "vdd"), number("operating", "iref_ua") * 1e-6, number("operating", "vbl"),
                number("shares", "margin"), number("shares", "csa_power_uw") * 1e-6,
                number("shares", "csa_jitter_ps") * 1e-12, number("shares", "baseline_e"),
                number("shares", "core_current_sigma"), number("load", "disc_input_ff") * 1e-15, wiring,
                number("operating", "idisc_ua") * 1e-6, number("shares", "offset_e"),
                number("shares", "disc_jitter_ps") * 1e-12, number("shares", "disc_power_uw") * 1e-6)
    if spec.threshold >= spec.charge:
        raise SizeError(f"{path}: field sensor.threshold_fc must lie under sensor.charge_fc")
    reach = data["shares"].get("out_of_reach", [])
    known = SHARE_NAMES + DISC_SHARE_NAMES
    if not isinstance(reach, list) or not all(name in known for name in reach):
        raise SizeError(f"{path}: field shares.out_of_reach = {reach!r} must list share names of {', '.join(known)}")
    core_range = (number("shares", "core_range_low_uw") * 1e-6, number("shares", "core_range_high_uw") * 1e-6)
    if core_range[0] >= core_range[1]:
        raise SizeError(f"{path}: field shares.core_range_low_uw must lie under shares.core_range_high_uw")
    disc_wiring = {key: number("wiring", f"disc_{key}") * 1e-15 for key in ("load_in_ff", "load_vth_ff", "drive_ff")}
    return dataclasses.replace(spec, out_of_reach=tuple(reach), core_range=core_range,
                               threshold_share=number("shares", "threshold_e"),
                               decision_spread=number("shares", "decision_spread"), disc_wiring=disc_wiring,
                               dac_drain=number("load", "dac_drain_ff") * 1e-15)


def read_limits(path):
    """{row name: (bound, 'min' or 'max')} of the limits file's [[spec]] rows that are not stretch rows."""
    path = pathlib.Path(path)
    data = _read_toml(path)
    rows = {}
    for row in data.get("spec", []):
        if row.get("stretch"):
            continue
        for sense in ("min", "max"):
            if sense in row:
                rows[row["name"]] = (float(row[sense]), sense)
    for name in ("sensitivity", "enc", "jitter", "power", "tot_10fc"):
        if name not in rows:
            raise SizeError(f"{path}: no [[spec]] row {name}")
    return rows


def _read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise SizeError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from None


def read_fits(folder):
    """{device: (AVT in V um, Abeta as a fraction um)} from the tables' pelgrom.csv."""
    path = pathlib.Path(folder, "pelgrom.csv")
    try:
        frame = pd.read_csv(path, comment="#")
        fits = {row.device: (float(row.avt_mv_um) * 1e-3, float(row.abeta_pct_um) * 1e-2)
                for row in frame.itertuples()}
    except FileNotFoundError:
        raise SizeError(f"{path}: no Pelgrom fit; run `whittle table` first") from None
    except (ValueError, AttributeError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise SizeError(f"{path}: garbled ({str(error).splitlines()[0][:80]})") from None
    for device in DEVICES:
        if device not in fits:
            raise SizeError(f"{path}: no fit for {device}; run `whittle table` with it")
        if not all(math.isfinite(value) and value > 0 for value in fits[device]):
            raise SizeError(f"{path}: the fit of {device} is not a pair of positive numbers")
    return fits


class Bias:
    """Operating points of one device at one corner, found by drain current per finger."""

    def __init__(self, data):
        self.data = data

    @functools.lru_cache(maxsize=None)
    def _curves(self, length, vds, vsb):
        try:
            columns = self.data.curves(("ID", "GM", "GDS", "CGG", "CGD", "CDD", "STH", "SFL"), L=length, VDS=vds, VSB=vsb)
        except table.TableError as error:
            raise SizeError(str(error)) from None
        gates = self.data.axes["VGS"]
        # Keep the curve above its last step that does not rise: at -40 C the deep subthreshold currents
        # are numerical residue of either sign.
        steps = np.flatnonzero(~(np.diff(columns["ID"]) > 0) | (columns["ID"][1:] <= 0))
        start = int(steps[-1]) + 2 if len(steps) else 0
        if len(gates) - start < 2:
            raise SizeError(f"{self.data.path}: ID does not rise with VGS at L = {length} um, VDS = {vds} V")
        return gates[start:], {name: values[start:] for name, values in columns.items()}

    @functools.lru_cache(maxsize=None)
    def point(self, length, vds, vsb, current):
        """{VGS, ID, GM, GDS, CGG, CGD, CDD, STH, SFL} of one finger carrying current."""
        gates, columns = self._curves(length, vds, vsb)
        log_id = np.log(columns["ID"])
        if not log_id[0] <= math.log(current) <= log_id[-1]:
            raise SizeError(f"{self.data.path}: {current * 1e6:.4g} uA a finger is outside the table at "
                            f"L = {length} um, VDS = {vds} V")
        gate = float(np.interp(math.log(current), log_id, gates))
        found = {"VGS": gate, "ID": current}
        for name, values in columns.items():
            if name != "ID":
                found[name] = float(np.interp(gate, gates, values))
        return found

    @functools.lru_cache(maxsize=None)
    def current(self, length, vds, vsb, gate):
        """Drain current of one finger at a gate voltage."""
        gates, columns = self._curves(length, vds, vsb)
        if not gates[0] <= gate <= gates[-1]:
            raise SizeError(f"{self.data.path}: VGS = {gate:.4g} V is outside the table at L = {length} um")
        return float(np.exp(np.interp(gate, gates, np.log(columns["ID"]))))

    @functools.lru_cache(maxsize=None)
    def diode(self, length, current):
        """VGS of one finger of a diode (VDS = VGS) carrying current; two passes settle it within a mV."""
        gate = DIODE_GUESS_V
        for _ in range(2):
            gate = self.point(length, gate, 0.0, current)["VGS"]
        return gate

    def gm_id_density(self, length, vds, vsb, gm_id):
        try:
            return float(self.data.look_up("ID_W", L=length, VDS=vds, VSB=vsb, GM_ID=gm_id))
        except table.TableError as error:
            raise SizeError(str(error)) from None


def load_tables(folder, corners):
    """{corner: {device: Bias}}; a missing table says to run `whittle table`."""
    found = {}
    for corner in corners:
        found[corner] = {}
        for device in DEVICES:
            try:
                found[corner][device] = Bias(table.load(folder, device, corner))
            except table.TableError as error:
                raise SizeError(str(error)) from None
    return found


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


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


@dataclasses.dataclass(frozen=True)
class Share:
    """A bound on a predicted figure; sense is 'max' or 'min'."""
    name: str
    figure: str
    bound: float
    sense: str
    unit: str
    corners: tuple = ()  # the row's corners; empty for every corner
    reach: bool = False  # shown out of reach: the search comes as close as it can

    def margin(self, value):
        """Bound over value for a max, value over bound for a min: 1 or more keeps the share."""
        if self.sense == "max":
            return self.bound / value if value > 0 else math.inf
        return value / self.bound


SHARE_NAMES = ("sensitivity", "enc", "csa_jitter", "baseline", "core_current", "core_range_high", "core_range_low",
               "csa_power", "tot_10fc")
DISC_SHARE_NAMES = ("channel_jitter", "disc_offset", "threshold_sigma", "disc_jitter", "disc_decision", "disc_pole",
                    "disc_input", "disc_power", "disc_gain", "disc_headroom")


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


def worst(held, predictions):
    """{share name: (least margin, corner)} over the corners of predictions ({corner: figures})."""
    found = {}
    for share in held:
        margins = [(share.margin(figures[share.figure]), corner) for corner, figures in predictions.items()
                   if not share.corners or corner in share.corners]
        found[share.name] = min(margins)
    return found


def least_power(candidates):
    """The cheapest feasible (power, key, candidate, predictions) of an iterable; ties go to the smaller key,
    so the answer does not hang on the order of the grid."""
    best = None
    for entry in candidates:
        if best is None or entry[:2] < best[:2]:
            best = entry
    return best


def nearest(candidates):
    """Of (margin, power, key, candidate, predictions), the greatest margin on the shares out of reach,
    then the least power, then the smaller key."""
    best = None
    for entry in candidates:
        if best is None or (-entry[0], *entry[1:3]) < (-best[0], *best[1:3]):
            best = entry
    return best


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
    if closest is None:
        raise SizeError("no candidate of the grid has an operating point inside the tables")
    name, (margin, corner) = min(closest[1].items(), key=lambda item: item[1][0])
    share = next(share for share in held if share.name == name)
    reached = share.bound / margin if share.sense == "max" else share.bound * margin
    raise SizeError(f"no size keeps every share: at best {name} reaches {reached:.4g} {share.unit} at {corner} "
                    f"against {share.bound:.4g} ({100 * (1 - margin):.1f} % short)")


def corners_of(spec, names=None):
    """{name: kit.Corner} of the limits file, or of the names given; each corner's supply must be the spec's."""
    try:
        corners = kit.corners(spec.limits)
    except kit.KitError as error:
        raise SizeError(str(error)) from None
    if names:
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise SizeError(f"unknown corner {unknown[0]!r}; {spec.limits} has {', '.join(corners)}")
        corners = {name: corners[name] for name in names}
    for name, corner in corners.items():
        if corner.vdd is None or abs(corner.vdd - spec.vdd) > 1e-9:
            raise SizeError(f"{spec.path}: operating.vdd = {spec.vdd:g} V but corner {name} of {spec.limits} "
                            f"has {corner.vdd} V")
    return corners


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


def snapped(values):
    """{key_w, key_l[, key_nf]: value} of {key: (W, L[, fingers])}, W and L on the layout's grid."""
    found = {}
    for key, entry in values.items():
        found[f"{key}_w"], found[f"{key}_l"] = snap(entry[0]), snap(entry[1])
        if len(entry) == 3:
            found[f"{key}_nf"] = int(entry[2])
    return found


GENERATOR = "whittle size afe (whittle/size/afe.py)"
ORDER = ["mn1", "mn2", "mp1", "mp2", "mpref", "mpr", "mpd", "mnd", "mpa", "mncn", "mnb", "mpcp", "mpx", "mnx", "mnkt",
         "mnk", "mpk", "cf", "cc", "cn", "cp"]


def tcl(values, spec_path, array="csa", order=ORDER, notes=()):
    """xschem/{array}.tcl (templates/params.tcl.j2): the array that xschem's netlist and the layout both read,
    one device a line."""
    fields = [[f"{key}_{part}" for part in ("w", "l", "nf") if f"{key}_{part}" in values] for key in order]
    devices = [[f"{field} {_number(values[field])}" for field in device] for device in fields]
    return template.render("params.tcl.j2", generator=GENERATOR, spec=spec_path, notes=notes, array=array,
                           devices=devices)


def _number(value):
    return str(value) if isinstance(value, int) else f"{value:g}"


def figures(value):
    """Four significant figures, as the committed design holds them."""
    return float(f"{value:.4g}")


def design(spec, candidate, predictions, held, values, disc):
    """design/afe.json's content; disc is the disc's (sizes, currents, predictions, shares)."""
    disc_values, disc_flow, disc_predictions, disc_held = disc
    typical = "tt" if "tt" in predictions else next(iter(predictions))
    flow = currents(spec, candidate, predictions[typical]["core_copy"])
    channel = combined(predictions, disc_predictions)
    return {
        "generator": GENERATOR,
        "spec": spec.path,
        "block": "afe",
        "disc_input_ff": figures(spec.disc_input * 1e15),
        "cells": {"csa": {"sizes": values, "reference_loop_gain": figures(flow["loop"]),
                          "currents_ua": {name: figures(value * 1e6) for name, value in flow.items() if name != "loop"}},
                  "disc": {"sizes": disc_values,
                           "currents_ua": {name: figures(value * 1e6) for name, value in disc_flow.items()}}},
        "operating_points": _points(predictions),
        "disc_operating_points": _points(disc_predictions),
        "predictions": {corner: {name: figures(value) for name, value in found.items() if name != "points"}
                        for corner, found in channel.items()},
        "shares": {share.name: {"figure": share.figure, share.sense: figures(share.bound), "unit": share.unit,
                                "corners": list(share.corners) or list(predictions), "out_of_reach": share.reach}
                   for share in held + disc_held},
    }


def combined(predictions, disc_predictions):
    """{corner: figures} of csa and disc together, with the channel's power and jitter."""
    found = {}
    for corner, csa in predictions.items():
        disc = disc_predictions[corner]
        found[corner] = {**csa, **disc, "power_uw": csa["csa_power_uw"] + disc["disc_power_uw"],
                         "jitter_ps": disc["channel_jitter_ps"]}
        found[corner].pop("points")
    return found


def _points(predictions):
    points = {}
    for corner, found in predictions.items():
        points[corner] = {}
        for device, (point, fingers) in found["points"].items():
            points[corner][device] = {"fingers": fingers, "id_ua": figures(point["ID"] * fingers * 1e6),
                                      "gm_us": figures(point["GM"] * fingers * 1e6),
                                      "gm_id": figures(point["GM"] / point["ID"]),
                                      "vgs_v": figures(point["VGS"]), "cgg_ff": figures(point["CGG"] * fingers * 1e15)}
    return points


# rows of the specification that csa and disc cannot show yet
WAITING = {
    "threshold_dispersion": "needs trimdac; the shares are baseline and disc_offset",
    "dac_dnl": "needs trimdac",
    "dac_monotonic": "needs trimdac",
}
ROW_FIGURES = {"sensitivity": ("sensitivity_mv_fc", "mV/fC"), "enc": ("enc_e", "e-"),
               "tot_10fc": ("tot_10fc_ns", "ns"), "power": ("power_uw", "uW"), "jitter": ("jitter_ps", "ps")}


def report(spec, predictions, held, rows):
    """One line per specification row and per share: limit, the prediction at each corner, the margin."""
    names = list(predictions)
    lines = [f"{'':28}{'limit':>12}  " + "".join(f"{name:>9}" for name in names) + "   margin"]
    for name, (bound, sense) in rows.items():
        if name in ROW_FIGURES:
            figure, unit = ROW_FIGURES[name]
            share = Share(name, figure, bound, sense, unit)
            lines.append(_line(f"row {name}", share, predictions))
        else:
            lines.append(f"{'row ' + name:28}{('>= ' if sense == 'min' else '<= ') + f'{bound:g}':>12}  "
                         f"{WAITING.get(name, 'not predicted by the sizing')}")
    for share in held:
        line = _line(f"share {share.name}", share, predictions)
        lines.append(line + ("   out of reach (spec), the nearest size" if share.reach else ""))
    return lines


def _line(label, share, predictions):
    bound = ("<= " if share.sense == "max" else ">= ") + f"{share.bound:.4g} {share.unit}"
    cells, margins = [], []
    for corner, found in predictions.items():
        if share.corners and corner not in share.corners:
            cells.append(f"{'-':>9}")
            continue
        value = found[share.figure]
        cells.append(f"{value:>9.4g}")
        margins.append(share.margin(value))
    return f"{label:28}{bound:>12}  " + "".join(cells) + f"   {min(margins):.3f}"
