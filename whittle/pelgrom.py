"""Pelgrom fits from Monte Carlo pairs: every pair of one device in one netlist, mismatch on, a fixed seed.

One DC sweep of the shared gate, in saturation, gives each device's ID(VGS). Per pair, dVT is the
difference of the constant-current thresholds (ID = 100 nA x W/L) and dbeta/beta the relative difference
of the square of the chord of sqrt(ID) from VT + 0.2 V to VT + 0.5 V. The fit is
sigma = A / sqrt(W L) through the origin, least squares on the relative residuals.
"""

import math

import numpy as np
import pandas as pd

from whittle import kit, spice, template

SEED = 11
STEP = 0.01
VDS = 0.9
CRITICAL_CURRENT = 100e-9
WINDOW = (0.2, 0.5)
SQUARES = ((0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (3.0, 3.0), (5.5, 5.5))


class PelgromError(Exception):
    """A sweep or a pair that gives no threshold or slope, or a fit without data."""


def geometries(device):
    """(W, L) in um from the device's minimum to about 30 um2."""
    return ((device.wmin, device.lmin),) + tuple(size for size in SQUARES if size[1] > device.lmin)


def instances(device, pairs):
    """(name, W, L) of every device of the deck: sides a and b of each pair of each geometry."""
    return [(_name(side, number, pair), width, length) for number, (width, length) in enumerate(geometries(device))
            for pair in range(pairs) for side in "ab"]


def _name(side, number, pair):
    return f"{side}{number}_{pair}"


def deck(device, corner, pairs):
    """The Monte Carlo deck of one device (templates/pelgrom.sp.j2); it writes pairs.raw."""
    return template.render("pelgrom.sp.j2", device=device, corner=corner, pairs=pairs, seed=SEED, vds=VDS, step=STEP,
                           sign=1 if device.polarity == "n" else -1, models=kit.model_lines(corner, mismatch=True),
                           instances=instances(device, pairs))


def run(device, corner, pairs, folder):
    """Simulate the pairs and return one row a geometry: W, L, pairs, sigma of dVT (mV) and of dbeta/beta (%)."""
    spice.run(folder, deck(device, corner, pairs))
    plots = spice.read_raw(folder / "pairs.raw")
    sweep = plots[0]
    sign = 1 if device.polarity == "n" else -1
    if "v(g)" not in sweep:
        raise spice.SpiceError(f"{folder / 'pairs.raw'}: no gate vector")
    vgs = sign * sweep["v(g)"]
    rows = []
    for number, (width, length) in enumerate(geometries(device)):
        shifts, ratios = [], []
        for pair in range(pairs):
            curves = []
            for side in "ab":
                key = f"i(vp{_name(side, number, pair)})"
                if key not in sweep:
                    raise spice.SpiceError(f"{folder / 'pairs.raw'}: no vector {key}")
                curves.append(extract(vgs, sign * sweep[key], width, length))
            (vt_a, beta_a), (vt_b, beta_b) = curves
            shifts.append(vt_a - vt_b)
            ratios.append((beta_a - beta_b) / ((beta_a + beta_b) / 2))
        rows.append({"device": device.name, "w_um": width, "l_um": length, "pairs": pairs,
                     "sigma_dvt_mv": 1e3 * np.std(shifts, ddof=1), "mean_dvt_mv": 1e3 * np.mean(shifts),
                     "sigma_dbeta_pct": 100 * np.std(ratios, ddof=1)})
    return pd.DataFrame(rows)


def extract(vgs, current, width, length):
    """(VT, beta) of one device from its ID(VGS) in saturation."""
    level = CRITICAL_CURRENT * width / length
    if np.any(np.diff(vgs) <= 0) or current.shape != vgs.shape:
        raise PelgromError("the gate sweep must rise and match the current's length")
    above = np.flatnonzero(current >= level)
    if len(above) == 0:
        raise PelgromError(f"ID never crosses {level:.3g} A inside the sweep (W {width:g}, L {length:g} um)")
    k = above[0]
    if k == 0 or current[k - 1] <= 0:
        raise PelgromError(f"ID starts at or above {level:.3g} A, or is not positive below it "
                           f"(W {width:g}, L {length:g} um)")
    low, high = math.log(current[k - 1]), math.log(current[k])
    vt = vgs[k - 1] + (math.log(level) - low) / (high - low) * (vgs[k] - vgs[k - 1])
    if vt + WINDOW[1] > vgs[-1]:
        raise PelgromError(f"the sweep ends before VT + {WINDOW[1]} V (VT {vt:.3f} V, W {width:g}, L {length:g} um)")
    root = np.sqrt(np.maximum(current, 0))
    low, high = np.interp([vt + WINDOW[0], vt + WINDOW[1]], vgs, root)
    return vt, 2 * ((high - low) / (WINDOW[1] - WINDOW[0])) ** 2


def fit(sigmas, areas):
    """A of sigma = A / sqrt(area), and the rms relative residual in %."""
    sigmas, areas = np.asarray(sigmas, dtype=float), np.asarray(areas, dtype=float)
    if len(sigmas) < 2 or len(sigmas) != len(areas) or not np.all(sigmas > 0) or not np.all(areas > 0):
        raise PelgromError("a fit needs two or more positive sigmas with their areas")
    x = 1 / np.sqrt(areas)
    slope = np.sum(x / sigmas) / np.sum(x ** 2 / sigmas ** 2)
    residual = 100 * np.sqrt(np.mean((slope * x / sigmas - 1) ** 2))
    return float(slope), float(residual)


def summary(geometry_rows):
    """pelgrom.csv's rows: AVT (mV um) and Abeta (% um) per device, pairs per geometry, fit quality."""
    rows = []
    for name, group in geometry_rows.groupby("device", sort=False):
        areas = group["w_um"] * group["l_um"]
        avt, avt_rms = fit(group["sigma_dvt_mv"], areas)
        abeta, abeta_rms = fit(group["sigma_dbeta_pct"], areas)
        rows.append({"device": name, "avt_mv_um": avt, "abeta_pct_um": abeta, "pairs": int(group["pairs"].iloc[0]),
                     "geometries": len(group), "avt_fit_rms_pct": avt_rms, "abeta_fit_rms_pct": abeta_rms})
    return pd.DataFrame(rows)
