"""gm/ID tables: one ngspice run per device and corner, and the lookup that sizing reads them through.

The deck holds one instance per length, all on shared gate, drain and bulk sources. For each VSB a
nested DC sweep (VGS inside VDS) saves the operating point of every instance, then a loop of one-point
noise analyses at 1 Hz gives each instance's thermal (.id) and flicker (.1overf) drain-current noise
from ngspice's per-device summary. Each instance's drain current is sensed by a zero-volt source and
summed into the noise output through unit current-controlled voltage sources, so the summary reads A^2/Hz.
Values of pfets are magnitudes, as for nfets.
"""

import dataclasses
import gzip
import io
import math
import os
import pathlib
import tempfile

import numpy as np
import pandas as pd
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from whittle import kit, spice, template

VMAX = 1.8
AXES = ("L", "VSB", "VDS", "VGS")
BASE = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "VTH", "STH", "SFL")
DERIVED = ("GM_ID", "GM_CGG", "ID_W", "GM_GDS")
COLUMNS = ("L", "W", "VGS", "VDS", "VSB") + BASE + DERIVED
UNITS = ("L, W um; VGS, VDS, VSB, VTH V; ID A; GM, GDS, GMB S; CGG, CGS, CGD, CDD F; STH A^2/Hz (thermal);"
         " SFL A^2/Hz at 1 Hz (flicker); GM_ID 1/V; GM_CGG rad/s; ID_W A/um; GM_GDS V/V")
META = ("generator", "kit", "device", "corner", "process", "temp_c", "finger_width_um", "ngspice", "units")
DEFAULT_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 4.0)
OP = ("gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")


class TableError(Exception):
    """A grid that cannot be built, a table that cannot be read, or a lookup off the grid."""


@dataclasses.dataclass(frozen=True)
class Grid:
    lengths: tuple = DEFAULT_LENGTHS
    vgs_step: float = 0.025
    vds_step: float = 0.05
    vsb: tuple = (0.0, 0.2, 0.4, 0.6)
    wf: float = 1.0

    def vgs(self):
        return _steps(self.vgs_step)

    def vds(self):
        return _steps(self.vds_step)

    def lengths_for(self, device):
        """The lengths this device is tabled at: the grid's from the device's minimum up."""
        return tuple(length for length in self.lengths if length >= device.lmin - 1e-9)

    def check(self, devices):
        """Raise TableError naming the first field of the grid that cannot be built."""
        for name, step, limit in (("VGS step", self.vgs_step, 0.025), ("VDS step", self.vds_step, 0.05)):
            if not 0 < step <= limit + 1e-12:
                raise TableError(f"{name} {step} V must lie in (0, {limit}] V")
            if abs(VMAX / step - round(VMAX / step)) > 1e-6:
                raise TableError(f"{name} {step} V does not divide {VMAX} V")
        for name, values, low, high in (("lengths", self.lengths, 0.15, 20), ("VSB", self.vsb, 0, VMAX)):
            if len(values) < 2 or list(values) != sorted(set(values)):
                raise TableError(f"{name} {','.join(map(_text, values))} must be two or more rising values")
            if values[0] < low - 1e-9 or values[-1] > high + 1e-9:
                raise TableError(f"{name} must lie within {_text(low)} to {_text(high)}")
        for length in self.lengths:
            if abs(length * 200 - round(length * 200)) > 1e-6:
                raise TableError(f"length {length} um is off the 5 nm grid")
        for device in devices:
            if len(self.lengths_for(device)) < 2:
                raise TableError(f"{device.name}: fewer than two lengths at or above its minimum {device.lmin} um")
            if self.wf < device.wmin - 1e-9:
                raise TableError(f"finger width {self.wf} um is under {device.name}'s minimum {device.wmin} um")
        if abs(self.wf * 200 - round(self.wf * 200)) > 1e-6:
            raise TableError(f"finger width {self.wf} um is off the 5 nm grid")


def _steps(step):
    return np.round(np.arange(round(VMAX / step) + 1) * step, 9)


def _text(value):
    return f"{value:g}"


def deck(device, corner, grid, models=None):
    """The ngspice deck of one device at one corner (templates/table.sp.j2); it writes names.txt, and
    dc{k}.raw and noise{k}.txt for each VSB. The models are the kit's files one by one unless other model
    lines are given."""
    sign = 1 if device.polarity == "n" else -1
    return template.render("table.sp.j2", device=device, corner=corner, wf=grid.wf, lengths=grid.lengths_for(device),
                           models=kit.model_lines(corner) if models is None else models, op=OP, sign=sign,
                           vsbs=grid.vsb, vmax=VMAX, vgs_step=grid.vgs_step, vds_step=grid.vds_step,
                           vgs=[sign * value for value in grid.vgs()], vds=[sign * value for value in grid.vds()])


def build(device, corner, grid, folder, models=None):
    """Run the deck in its own folder and return the table as a DataFrame (rows in grid order)."""
    folder = pathlib.Path(folder)
    for old in list(folder.glob("dc*.raw")) + list(folder.glob("noise*.txt")) + list(folder.glob("names.txt")):
        old.unlink()
    spice.run(folder, deck(device, corner, grid, models))
    sign = 1 if device.polarity == "n" else -1
    lengths = grid.lengths_for(device)
    vgs, vds = grid.vgs(), grid.vds()
    points = len(vgs) * len(vds)
    names = _noise_names(folder / "names.txt")
    picks = []
    for index in range(len(lengths)):
        for source in ("id", "1overf"):
            name = f"onoise.m.x{index}.m{device.model}.{source}"
            if name not in names:
                raise spice.SpiceError(f"{folder / 'names.txt'}: no noise vector {name}")
            picks.append(names.index(name))
    parts = []
    for k, vsb in enumerate(grid.vsb):
        plots = spice.read_raw(folder / f"dc{k}.raw")
        if len(plots) != 1:
            raise spice.SpiceError(f"{folder / f'dc{k}.raw'}: {len(plots)} plots, expected one")
        dc = plots[0]
        _sweep_is_grid(folder / f"dc{k}.raw", dc, sign, vgs, vds)
        noise = spice.read_columns(folder / f"noise{k}.txt", len(names))[:, picks]
        if len(noise) != points:
            raise spice.SpiceError(f"{folder / f'noise{k}.txt'}: {len(noise)} noise points, the grid has {points}")
        for index, length in enumerate(lengths):

            def op(name):
                return _vector(dc, folder / f"dc{k}.raw", f"@m.x{index}.m{device.model}[{name}]")

            vth = op("vth")
            columns = {
                "L": np.full(points, length), "W": np.full(points, grid.wf),
                "VGS": np.tile(vgs, len(vds)), "VDS": np.repeat(vds, len(vgs)), "VSB": np.full(points, vsb),
                "ID": sign * _vector(dc, folder / f"dc{k}.raw", f"i(vs{index})"), "GM": op("gm"), "GDS": op("gds"),
                "GMB": op("gmbs"), "CGG": op("cgg") + op("cgso") + op("cgdo") + op("cgbo"),
                "CGS": op("cgso") - op("cgs"), "CGD": op("cgdo") - op("cgd"),
                "CDD": op("cdd") + op("cgdo") + op("capbd"),
                "VTH": vth if sign > 0 else np.abs(vth), "STH": noise[:, 2 * index], "SFL": noise[:, 2 * index + 1],
            }
            parts.append(pd.DataFrame(columns))
    frame = pd.concat(parts, ignore_index=True).sort_values(list(AXES), kind="stable", ignore_index=True)
    return derive(frame)


def _noise_names(path):
    """The vector names of a noise plot, in wrdata's column order (the scale's column left out)."""
    try:
        words = path.read_text().split("\n")[0].split()
    except OSError as error:
        raise spice.SpiceError(f"{path}: cannot be read ({error.strerror})") from None
    if len(words) < 2 or words[0] != "frequency":
        raise spice.SpiceError(f"{path}: no header of vector names")
    return words[1:]


def _vector(plot, path, name):
    """A vector of the sweep; ngspice writes some device values as voltages, v(@...)."""
    found = plot.get(name, plot.get(f"v({name})"))
    if found is None:
        raise spice.SpiceError(f"{path}: no vector {name}")
    return found


def _sweep_is_grid(path, dc, sign, vgs, vds):
    gate, drain = _vector(dc, path, "v(g)"), _vector(dc, path, "v(d)")
    if len(gate) != len(vgs) * len(vds):
        raise spice.SpiceError(f"{path}: the sweep has {len(gate)} points, the grid {len(vgs) * len(vds)}")
    if not (np.allclose(sign * gate, np.tile(vgs, len(vds)), atol=1e-6)
            and np.allclose(sign * drain, np.repeat(vds, len(vgs)), atol=1e-6)):
        raise spice.SpiceError(f"{path}: the sweep's points are not the grid's")


def derive(frame):
    """Add gm/ID, gm/Cgg, ID/W and gm/gds; a ratio over a zero or negative denominator is NaN, and so is gm/ID
    at VDS = 0, where the drain current is only numerical residue."""
    def ratio(top, bottom):
        top, bottom = frame[top].to_numpy(), frame[bottom].to_numpy()
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(bottom > 0, top / np.where(bottom > 0, bottom, 1), np.nan)
    frame["GM_ID"] = np.where(frame["VDS"].to_numpy() > 0, ratio("GM", "ID"), np.nan)
    frame["GM_CGG"] = ratio("GM", "CGG")
    frame["ID_W"] = frame["ID"] / frame["W"]
    frame["GM_GDS"] = ratio("GM", "GDS")
    return frame[list(COLUMNS)]


def write(frame, path, meta):
    """Write the table as gzip'd CSV with one '# key: value' line per META field, through a temporary name."""
    path = pathlib.Path(path)
    missing = [key for key in META if key not in meta]
    if missing:
        raise TableError(f"{path}: the header lacks {missing[0]}")
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as raw, gzip.GzipFile(fileobj=raw, mode="wb", compresslevel=1, mtime=0) as packed:
            with io.TextIOWrapper(packed, encoding="ascii", newline="\n") as out:
                for key in META:
                    out.write(f"# {key}: {meta[key]}\n")
                frame.to_csv(out, index=False, float_format="%.7g", lineterminator="\n")
        os.chmod(temp, 0o644)
        os.replace(temp, path)
    except BaseException:
        os.unlink(temp)
        raise


class Table:
    """One device at one corner, on its regular grid, read back from its file."""

    def __init__(self, meta, frame, path="table"):
        self.meta, self.path = meta, str(path)
        self.axes = {}
        for axis in AXES:
            values = np.unique(np.round(frame[axis].to_numpy(), 9))
            self.axes[axis] = values
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        if len(frame) != math.prod(shape):
            raise TableError(f"{path}: {len(frame)} rows do not fill the grid {' x '.join(map(str, shape))}")
        ordered = frame.sort_values(list(AXES), kind="stable", ignore_index=True)
        for axis, values in self.axes.items():
            expected = np.broadcast_to(values.reshape([-1 if a == axis else 1 for a in AXES]), shape).ravel()
            if not np.allclose(np.round(ordered[axis].to_numpy(), 9), expected, atol=1e-9):
                raise TableError(f"{path}: the rows are not a regular grid in {axis}")
        self.data = {name: ordered[name].to_numpy(dtype=float).reshape(shape) for name in BASE + DERIVED}
        for name in BASE:
            if not np.all(np.isfinite(self.data[name])):
                raise TableError(f"{path}: column {name} holds a value that is not a finite number")
        self.width = float(frame["W"].iloc[0])

    @classmethod
    def read(cls, path):
        path = pathlib.Path(path)
        try:
            with gzip.open(path, "rt") as handle:
                text = handle.read()
        except FileNotFoundError:
            raise TableError(f"{path}: no such table; run `whittle table` first") from None
        except (OSError, EOFError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: not a readable gzip'd table ({error})") from None
        meta = {}
        lines = text.split("\n")
        for line in lines:
            if not line.startswith("#"):
                break
            key, _, value = line[1:].partition(":")
            meta[key.strip()] = value.strip()
        missing = [key for key in META if key not in meta]
        if missing:
            raise TableError(f"{path}: the header lacks {missing[0]}")
        try:
            frame = pd.read_csv(io.StringIO(text), comment="#", dtype=float)
        except (ValueError, pd.errors.ParserError) as error:
            raise TableError(f"{path}: garbled ({str(error).splitlines()[0][:80]})") from None
        if tuple(frame.columns) != COLUMNS:
            raise TableError(f"{path}: columns {','.join(frame.columns)[:80]} are not the table's")
        return cls(meta, frame, path)

    def look_up(self, column, *, L=None, VDS=None, VSB=None, VGS=None, GM_ID=None):
        """A column at (L, VDS, VSB) and a gate voltage, or at a gm/ID on the strong-inversion side of the
        gm/ID peak, as the gm/ID starter kit's look_up does (L defaults to the shortest, VDS to half the
        largest, VSB to the lowest). VGS or GM_ID may be an array; column "VGS" with GM_ID gives the gate
        voltage. An axis off the grid raises TableError naming the axis and its range."""
        L = self.axes["L"][0] if L is None else L
        VDS = self.axes["VDS"][-1] / 2 if VDS is None else VDS
        VSB = self.axes["VSB"][0] if VSB is None else VSB
        if (VGS is None) == (GM_ID is None):
            raise TableError("look_up takes one of VGS and GM_ID")
        names = BASE + DERIVED + ("VGS",)
        if column not in names or (column == "VGS" and GM_ID is None):
            raise TableError(f"{self.path}: no column {column!r} to look up")
        for axis, value in (("L", L), ("VSB", VSB), ("VDS", VDS)):
            if np.ndim(value) != 0:
                raise TableError(f"{self.path}: {axis} takes one value")
            self._inside(axis, value)
        vgs = self.axes["VGS"]
        corners = self._weights(L, VDS, VSB)

        def curve(name):
            if name == "VGS":
                return vgs
            return sum(weight * self.data[name][i, j, k] for i, j, k, weight in corners)

        if VGS is not None:
            self._inside("VGS", VGS)
            values = curve(column)
            good = np.isfinite(values)
            used = [i for x in np.atleast_1d(VGS) for i, _ in _bracket(vgs, x)]
            if not good[used].all():
                raise TableError(f"{self.path}: {column} has no value at L = {_text(L)} um, VDS = {_text(VDS)} V, "
                                 f"VSB = {_text(VSB)} V, VGS = {_show(VGS)} V")
            return _result(PchipInterpolator(vgs[good], values[good])(VGS), VGS)
        where = f"L = {_text(L)} um, VDS = {_text(VDS)} V, VSB = {_text(VSB)} V"
        ratio = curve("GM_ID")
        if not np.any(np.isfinite(ratio)):
            raise TableError(f"{self.path}: no gm/ID at {where}")
        branch = np.arange(int(np.nanargmax(ratio)), len(vgs))
        keep = np.isfinite(ratio[branch])
        branch = branch[: len(branch) if keep.all() else int(np.argmin(keep))]
        low, high = np.min(ratio[branch]), ratio[branch[0]]
        targets = np.atleast_1d(np.asarray(GM_ID, dtype=float))
        if len(branch) < 2 or not np.all(np.isfinite(targets)) or np.any(targets < low) or np.any(targets > high):
            raise TableError(f"{self.path}: GM_ID = {_show(GM_ID)} /V is outside the table's reach at {where} "
                             f"({low:.4g} to {high:.4g} /V)")
        smooth = PchipInterpolator(vgs[branch], ratio[branch])
        gates = np.array([self._crossing(smooth, vgs[branch], ratio[branch], target) for target in targets])
        if column == "VGS":
            return _result(gates if np.ndim(GM_ID) else gates[0], GM_ID)
        return self.look_up(column, L=L, VDS=VDS, VSB=VSB, VGS=gates if np.ndim(GM_ID) else gates[0])

    def curves(self, names, *, L, VDS, VSB):
        """{column: its values along the VGS grid} at one (L, VDS, VSB), interpolated as look_up does;
        an axis off the grid raises TableError."""
        for axis, value in (("L", L), ("VSB", VSB), ("VDS", VDS)):
            if np.ndim(value) != 0:
                raise TableError(f"{self.path}: {axis} takes one value")
            self._inside(axis, value)
        weights = self._weights(L, VDS, VSB)
        return {name: sum(weight * self.data[name][i, j, k] for i, j, k, weight in weights) for name in names}

    def _weights(self, L, VDS, VSB):
        return [(i, j, k, a * b * c) for i, a in _bracket(self.axes["L"], L)
                for j, b in _bracket(self.axes["VSB"], VSB) for k, c in _bracket(self.axes["VDS"], VDS)]

    @staticmethod
    def _crossing(smooth, gates, ratios, target):
        """The highest gate voltage at which gm/ID falls through the target: the kit's pfets hold a
        plateau in weak inversion, so gm/ID does not fall monotonically past its peak."""
        last = int(np.flatnonzero(ratios >= target)[-1])
        if last == len(gates) - 1 or ratios[last] == target:
            return float(gates[last])
        return float(brentq(lambda gate: smooth(gate) - target, gates[last], gates[last + 1]))

    def _inside(self, axis, value):
        values = self.axes[axis]
        low, high = values[0], values[-1]
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)) or np.any((array < low - 1e-9) | (array > high + 1e-9)):
            unit = "um" if axis == "L" else "V"
            raise TableError(f"{self.path}: {axis} = {_show(value)} {unit} is outside the table's grid "
                             f"({_text(low)} to {_text(high)} {unit})")


def _bracket(values, x):
    """(index, weight) of the grid points that linear interpolation at x uses; a point on the grid uses itself
    alone, so that a neighbour without a value (gm/ID at VDS = 0) does not spoil it."""
    hit = np.flatnonzero(np.isclose(values, x, rtol=0, atol=1e-9))
    if len(hit):
        return [(int(hit[0]), 1.0)]
    right = int(np.searchsorted(values, x))
    share = (x - values[right - 1]) / (values[right] - values[right - 1])
    return [(right - 1, 1 - share), (right, share)]


def _result(values, request):
    return float(values) if np.ndim(request) == 0 else np.asarray(values)


def _show(value):
    return _text(value) if np.ndim(value) == 0 else f"{_text(np.min(value))}..{_text(np.max(value))}"


def path(folder, device, corner):
    return pathlib.Path(folder, device, f"{corner}.csv.gz")


def load(folder, device, corner):
    return Table.read(path(folder, device, corner))
