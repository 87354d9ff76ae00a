"""What the channel's sizers share: the pixel's spec file and the limits, the gm/ID tables' bias lookups
and the Pelgrom fits, the shares a block is held to, the rules that pick a candidate, and the parameter
files that xschem and the layout read."""

from __future__ import annotations

import dataclasses
import functools
import math
import pathlib
import tomllib

import numpy as np
import pandas as pd

from whittle import kit, table, template

FINGER_UM = 1.0  # the tables' finger width; every table-sized device draws whole fingers of it (DR-12)
GRID_UM = 0.005  # the layout's grid
MISMATCH_CORNERS = ("tt", "ss", "ff")  # the corners of the threshold row, which the baseline share serves
DIODE_GUESS_V = 0.6  # first VDS of the reference diode, which settles at its own VGS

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
    itrim: float = 0.0  # A drawn out of the trim DAC's reference port
    dac_power_share: float = 0.0
    trim_span: float = 0.0  # the trim's outer edges in sigmas of the untrimmed threshold, at trim_corner
    trim_corner: str = ""
    dnl_sigmas: float = 0.0  # the room for the draw on a two-sided every-sample row (DR-28)
    clip_samples: float = 0.0  # samples of a row's draw expected past the trim's span, at most


SHARE_NAMES = ("sensitivity", "enc", "csa_jitter", "baseline", "core_current", "core_range_high", "core_range_low",
               "csa_power", "tot_10fc")
DISC_SHARE_NAMES = ("channel_jitter", "disc_offset", "threshold_sigma", "disc_jitter", "disc_decision", "disc_pole",
                    "disc_input", "disc_power", "disc_gain", "disc_headroom")


def read_spec(path):
    """The spec file as a Spec; a missing file or field stops with one line naming it."""
    path = pathlib.Path(path)
    data = read_toml(path)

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
                               dac_drain=number("load", "dac_drain_ff") * 1e-15,
                               itrim=number("operating", "itrim_ua") * 1e-6,
                               dac_power_share=number("shares", "dac_power_uw") * 1e-6,
                               trim_span=number("trim", "span_sigma"), trim_corner=_corner_name(path, data),
                               dnl_sigmas=number("trim", "dnl_sigmas"), clip_samples=number("trim", "clip_samples"))


def _corner_name(path, data):
    name = data.get("trim", {}).get("span_corner") if isinstance(data.get("trim"), dict) else None
    if not isinstance(name, str) or not name:
        raise SizeError(f"{path}: field trim.span_corner (a corner's name) is missing")
    return name


def read_limits(path):
    """{row name: (bound, 'min' or 'max')} of the limits file's [[spec]] rows that are not stretch rows."""
    path = pathlib.Path(path)
    data = read_toml(path)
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


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise SizeError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from None


def read_fits(folder, devices=DEVICES):
    """{device: (AVT in V um, Abeta as a fraction um)} from the tables' pelgrom.csv, which must fit devices."""
    path = pathlib.Path(folder, "pelgrom.csv")
    try:
        frame = pd.read_csv(path, comment="#")
        fits = {row.device: (float(row.avt_mv_um) * 1e-3, float(row.abeta_pct_um) * 1e-2)
                for row in frame.itertuples()}
    except FileNotFoundError:
        raise SizeError(f"{path}: no Pelgrom fit; run `whittle table` first") from None
    except (ValueError, AttributeError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise SizeError(f"{path}: garbled ({str(error).splitlines()[0][:80]})") from None
    for device in devices:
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


def load_tables(folder, corners, devices=DEVICES):
    """{corner: {device: Bias}}; a missing table says to run `whittle table`."""
    found = {}
    for corner in corners:
        found[corner] = {}
        for device in devices:
            try:
                found[corner][device] = Bias(table.load(folder, device, corner))
            except table.TableError as error:
                raise SizeError(str(error)) from None
    return found


def shortfall(closest, held, what=""):
    """The SizeError of a search that kept no candidate: closest is (least margin, {share: (margin, corner)}) of
    the candidate that came nearest, or None when none had an operating point; what names the block."""
    block = f"{what} " if what else ""
    if closest is None:
        return SizeError(f"no {block}candidate of the grid has an operating point inside the tables")
    name, (margin, corner) = min(closest[1].items(), key=lambda item: item[1][0])
    share = next(share for share in held if share.name == name)
    reached = share.bound / margin if share.sense == "max" else share.bound * margin
    return SizeError(f"no {block}size keeps every share: at best {name} reaches {reached:.4g} {share.unit} at "
                     f"{corner} against {share.bound:.4g} ({100 * (1 - margin):.1f} % short)")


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


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def snapped(values):
    """{key_w, key_l[, key_nf]: value} of {key: (W, L[, fingers])}, W and L on the layout's grid."""
    found = {}
    for key, entry in values.items():
        found[f"{key}_w"], found[f"{key}_l"] = snap(entry[0]), snap(entry[1])
        if len(entry) == 3:
            found[f"{key}_nf"] = int(entry[2])
    return found


def tcl(values, spec_path, generator, array, order, notes=()):
    """xschem/{array}.tcl (templates/params.tcl.j2): the array that xschem's netlist and the layout both read,
    one device a line, for the named generator."""
    fields = [[f"{key}_{part}" for part in ("w", "l", "nf") if f"{key}_{part}" in values] for key in order]
    devices = [[f"{field} {_number(values[field])}" for field in device] for device in fields]
    return template.render("params.tcl.j2", generator=generator, spec=spec_path, notes=notes, array=array,
                           devices=devices)


def _number(value):
    return str(value) if isinstance(value, int) else f"{value:g}"


def figures(value):
    """Four significant figures, as the committed design holds them."""
    return float(f"{value:.4g}")


def line(label, share, predictions):
    """A report line: the share's bound, its figure at each corner it covers, and the least margin."""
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
