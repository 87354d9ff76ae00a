"""whittle size trimdac: the 4-bit trim DAC sized from the sized channel (design/afe.json) and the Pelgrom fit.

The span sets the unit current: the outer codes reach the spec's span in sigmas of the untrimmed threshold at
its span corner, and the reference is the even number of units whose unit current comes nearest to it from
itrim. The unit transistor is the smallest whose MSB step keeps its DNL inside the row with the room for
the draw at every corner, and each bit's cascode the shortest that stays saturated above the disc's load.
"""

from __future__ import annotations

import dataclasses
import itertools
import json
import math
import pathlib

from whittle import predict
from whittle.size import shared
from whittle.size.shared import FINGER_UM, PMOS, Share, SizeError

BITS = 4  # xschem/trimdac.sch draws four bit slices
UNIT_VDS = 0.9  # the units' drains sit one cascode VSG above ground
CASCODE_VDS = 0.3
CASCODE_VSB = 0.6  # the cascodes' sources sit near 0.9 V under a vdd well; the tables reach 0.6 V
HEADROOM_V = 0.1  # a cascode in weak inversion keeps 4 kT/q across it
SWITCH = (0.42, 0.15)  # the switch pairs and inverters: the kit's least nfet and pfet
REFERENCE_UNITS = range(2, 21, 2)  # even, so that the reference pairs up round the array's centre

# the search grid: fingers of a unit, finger width, length; cascode lengths
UNIT_FINGERS = (2, 4)
UNIT_WIDTHS = (1.0, 2.0, 3.0)
UNIT_LENGTHS = (1.0, 2.0, 4.0)
CASCODE_LENGTHS = (0.5, 1.0, 2.0)

GENERATOR = "whittle size trimdac (whittle/size/trimdac.py)"
ORDER = ["mur", "mu0", "mu1", "mu2", "mu3", "mc0", "mc1", "mc2", "mc3", "msw", "mpinv", "mninv"]


@dataclasses.dataclass(frozen=True)
class Candidate:
    reference_units: int
    fingers: int  # of one unit
    width: float  # of one finger, um
    length: float
    cascode_length: float


@dataclasses.dataclass(frozen=True)
class Channel:
    """What the trim reads of the sized channel at each corner: the pair's gm (S), the untrimmed threshold's
    sigma (e-), the gain (V/C) and the disc's load nodes (V)."""
    path: str
    gm: dict
    threshold: dict
    gain: dict
    load: dict


def read_channel(path, corners):
    """The sized channel's figures at each corner; a missing file or field stops with one line naming it."""
    path = pathlib.Path(path)
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no sized channel; run `whittle size afe` first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizeError(f"{path}: not a readable design file ({str(error)[:80]})") from None

    def number(*keys):
        value = design
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise SizeError(f"{path}: field {'.'.join(keys)} is missing")
            value = value[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizeError(f"{path}: field {'.'.join(keys)} = {value!r} is not a positive number")
        return float(value)

    found = {"gm": {}, "threshold": {}, "gain": {}, "load": {}}
    for corner in corners:
        found["gm"][corner] = number("predictions", corner, "pair_gm_us") * 1e-6
        found["threshold"][corner] = number("predictions", corner, "threshold_e")
        found["gain"][corner] = number("predictions", corner, "sensitivity_mv_fc") * 1e12
        found["load"][corner] = number("disc_operating_points", corner, "MN3", "vgs_v")
    return Channel(str(path), **found)


def threshold_samples(limits):
    """The sample count of the specification's threshold row, whose draw the trim's span must cover."""
    rows = shared.read_toml(limits).get("spec", [])
    row = next((row for row in rows if row.get("name") == "threshold_dispersion"), None)
    if row is None or not isinstance(row.get("samples"), int) or row["samples"] < 1:
        raise SizeError(f"{limits}: the [[spec]] row threshold_dispersion gives no sample count")
    return row["samples"]


def unit_current(spec, reference_units):
    return spec.itrim / reference_units


def evaluate(spec, candidate, corner, bias, fit, channel, samples, bits=BITS):
    """Every predicted figure of the DAC at one corner, in the units their names give."""
    unit = unit_current(spec, candidate.reference_units)
    levels = 2**bits
    gm, gain = channel.gm[corner], channel.gain[corner]
    sigma_v = channel.threshold[corner] * predict.Q * gain
    step_v = 2 * unit / gm
    span = levels / 2 * step_v / sigma_v
    residual, clipped = predict.trim_residual(span, levels)

    # the unit's mismatch, each finger looked up as a table finger at its current per um
    point = bias.point(candidate.length, UNIT_VDS, 0.0, unit / (candidate.fingers * candidate.width) * FINGER_UM)
    gm_id = point["GM"] / point["ID"]
    area = candidate.fingers * candidate.width * candidate.length
    unit_sigma = predict.device_spread(gm_id, *fit, area)
    steps = [unit_sigma * weight for weight in predict.dac_step_sigmas(bits)]

    cascode = bias.point(candidate.cascode_length, CASCODE_VDS, CASCODE_VSB, unit)
    return {
        "unit_na": unit * 1e9,
        "step_mv": step_v * 1e3,
        "step_e": step_v / (predict.Q * gain),
        "span_sigma": span,
        "residual_e": residual * channel.threshold[corner],
        "clipped_samples": clipped * samples,
        "unit_gm_id": gm_id,
        "unit_sigma": unit_sigma,
        "step_sigmas_lsb": steps,
        "dnl_sigma_lsb": max(steps),
        "dnl_lsb": spec.dnl_sigmas * max(steps),
        "cascode_headroom_v": cascode["VGS"] - channel.load[corner],
        "dac_power_uw": predict.power(spec.vdd, [spec.itrim, (levels - 1) * unit]) * 1e6,
    }


def shares(spec, rows):
    """The shares the DAC is held to, each at its worst corner."""
    if "dac_dnl" not in rows:
        raise SizeError(f"{spec.limits}: no [[spec]] row dac_dnl")
    return [
        Share("dac_dnl", "dnl_lsb", rows["dac_dnl"][0], "max", "LSB"),
        Share("trim_clipping", "clipped_samples", spec.clip_samples, "max", "samples", shared.MISMATCH_CORNERS),
        Share("dac_headroom", "cascode_headroom_v", HEADROOM_V * spec.margin, "min", "V"),
        Share("dac_power", "dac_power_uw", spec.dac_power_share * 1e6, "max", "uW"),
    ]


def size(spec, folder, design, bits=BITS):
    """(Candidate, predictions per corner, shares) of the trim DAC for the sized channel in design."""
    if bits != BITS:
        raise SizeError(f"--bits {bits}: xschem/trimdac.sch draws a DAC of {BITS} bits")
    corners = shared.corners_of(spec)
    if spec.trim_corner not in corners:
        raise SizeError(f"{spec.path}: field trim.span_corner = {spec.trim_corner!r} is not a corner of {spec.limits}")
    channel = read_channel(design, corners)
    samples = threshold_samples(spec.limits)
    biases = {name: found[PMOS] for name, found in shared.load_tables(folder, corners, (PMOS,)).items()}
    fit = shared.read_fits(folder, (PMOS,))[PMOS]
    held = shares(spec, shared.read_limits(spec.limits))

    # the reference: the even unit count whose span comes nearest to the spec's at the span corner
    gm, sigma_v = channel.gm[spec.trim_corner], channel.threshold[spec.trim_corner] * predict.Q * channel.gain[spec.trim_corner]
    wanted = spec.trim_span * sigma_v * gm / 2**bits
    references = sorted(REFERENCE_UNITS, key=lambda count: (abs(math.log(unit_current(spec, count) / wanted)), count))

    # the unit: the least gate area that keeps every share, then fewer fingers, then the shorter cascode
    grid = sorted(itertools.product(UNIT_FINGERS, UNIT_WIDTHS, UNIT_LENGTHS),
                  key=lambda entry: (entry[0] * entry[1] * entry[2], entry[0], entry[2]))
    closest = None
    for count in references:
        for (fingers, width, length), cascode in itertools.product(grid, CASCODE_LENGTHS):
            candidate = Candidate(count, fingers, width, length, cascode)
            try:
                predictions = {name: evaluate(spec, candidate, name, biases[name], fit, channel, samples, bits)
                               for name in corners}
            except SizeError:
                continue
            margins = shared.worst(held, predictions)
            least = min(margin for margin, _ in margins.values())
            if closest is None or least > closest[0]:
                closest = (least, margins)
            if least >= 1:
                return candidate, predictions, held
    raise shared.shortfall(closest, held, "trim DAC")


def parameters(candidate, bits=BITS):
    """The xschem parameters of trimdac ({key: um or finger count}), snapped to the grid."""
    fingers = candidate.fingers
    unit_w = fingers * candidate.width
    values = {"mur": (candidate.reference_units * unit_w, candidate.length, candidate.reference_units * fingers)}
    for bit in range(bits):
        values[f"mu{bit}"] = (2**bit * unit_w, candidate.length, 2**bit * fingers)
        values[f"mc{bit}"] = (2**bit * FINGER_UM, candidate.cascode_length, 2**bit)
    values.update({"msw": SWITCH, "mpinv": SWITCH, "mninv": SWITCH})
    return shared.snapped(values)


def tcl(values, spec_path):
    """xschem/trimdac.tcl: the array that xschem's netlist and the layout both read."""
    return shared.tcl(values, spec_path, GENERATOR, "trimdac", ORDER,
                      ("# MSPk and MSNk take msw, MPIk and MNIk the inverter's sizes.",))


def design(spec, design_path, candidate, predictions, held, values, bits=BITS):
    """design/trimdac.json's content."""
    unit = unit_current(spec, candidate.reference_units)
    figures = shared.figures
    return {
        "generator": GENERATOR,
        "spec": spec.path,
        "design": str(design_path),
        "block": "trimdac",
        "bits": bits,
        "sizes": values,
        "unit": {"fingers": candidate.fingers, "w_um": candidate.width, "l_um": candidate.length,
                 "reference_units": candidate.reference_units, "cascode_l_um": candidate.cascode_length},
        "currents_na": {"itrim": figures(spec.itrim * 1e9), "unit": figures(unit * 1e9),
                        "supply": figures((spec.itrim + (2**bits - 1) * unit) * 1e9)},
        "predictions": {corner: {name: ([figures(value) for value in found] if isinstance(found, list)
                                        else figures(found)) for name, found in figures_at.items()}
                        for corner, figures_at in predictions.items()},
        "shares": {share.name: {"figure": share.figure, share.sense: figures(share.bound), "unit": share.unit,
                                "corners": list(share.corners) or list(predictions)} for share in held},
    }


def report(spec, predictions, held, rows):
    """One line per row of the DAC and per share, with the trim's figures at the threshold row's corners."""
    names = list(predictions)
    lines = [f"{'':28}{'limit':>12}  " + "".join(f"{name:>9}" for name in names) + "   margin"]
    for share in held:
        lines.append(shared.line(f"share {share.name}", share, predictions))
        if share.name == "dac_dnl":
            worst = max(names, key=lambda name: predictions[name]["dnl_sigma_lsb"])
            sigmas = " ".join(f"{value:.3f}" for value in predictions[worst]["step_sigmas_lsb"])
            lines.append(f"{'':28}{'':>12}  sigma of each step in LSB at {worst}: {sigmas}")
    if "dac_monotonic" in rows:
        least = min(1 - spec.dnl_sigmas * found["dnl_sigma_lsb"] for found in predictions.values())
        lines.append(f"{'row dac_monotonic':28}{'= 1':>12}  every step rises while its DNL stays above -1 LSB: "
                     f"the least step at {spec.dnl_sigmas:g} sigma is {least:.3f} LSB")
    for name, figure, unit in (("step", "step_e", "e-"), ("span", "span_sigma", "sigma"),
                               ("after trim", "residual_e", "e-")):
        cells = "".join(f"{predictions[corner][figure]:>9.4g}" if corner in shared.MISMATCH_CORNERS
                        else f"{'-':>9}" for corner in names)
        lines.append(f"{'trim ' + name + ' (' + unit + ')':28}{'':>12}  {cells}")
    return lines
