"""The sizing's predictions (design/afe.json) held against a sign-off run of the extracted afe. A check that
misses at some corner must stand on signoff/pending as whittle:predict:NAME, and each one listed there must
still miss somewhere, so the list follows the runs. The input devices' gm comes from an operating point of the
run's own extracted netlist, whose fingers are found by model, length and nets. The disc's delay and the
channel's jitter are held at every corner of the specification, and the trim DAC's MSB step (design/trimdac.json)
against the spread of its DNL over the dac bench's samples at tt, ss and ff.
"""

import json
import pathlib
import re
import statistics

from whittle import kit, runlog, spice
from whittle.size import shared

BOUND = 0.25
CORNERS = ("tt", "ss", "ff")
MISMATCH_CORNER = "tt"
CHECKS = ("core_current", "enc", "csa_jitter", "gm", "disc_delay", "jitter", "dac_dnl")
# check -> (bench, figure printed and predicted, unit), judged at every corner of the specification
TIMING = {"disc_delay": ("pulse", "disc_delay_ns", "ns"), "jitter": ("jitter", "jitter_ps", "ps")}
PREFIX = "whittle:predict:"
RUN = pathlib.Path("build/signoff/afe")
DESIGN = pathlib.Path("design/afe.json")
DAC_DESIGN = pathlib.Path("design/trimdac.json")
PENDING = pathlib.Path("signoff/pending")
SPEC = pathlib.Path("specs/pixel_afe.toml")
VTH_AT_REST = 1.2  # the threshold port above csa_out, so hit stays low (as in the pulse and offset benches)

# the input devices as the extraction lists them: model, size key, gate net, drain and source nets
INPUTS = {"MN1": ("sky130_fd_pr__nfet_01v8", "mn1", "in", ("xcsa_n1", "vss")),
          "MP1": ("sky130_fd_pr__pfet_01v8", "mp1", "xcsa_inp", ("xcsa_p1", "vdd"))}


class PredictionError(Exception):
    """A design file, log or list that cannot be judged."""


def held(check, corner, predicted, extracted, unit):
    """One figure against the extraction: the prediction within BOUND of the extracted value."""
    if extracted <= 0 or predicted <= 0:
        raise PredictionError(f"{check} at {corner}: {predicted:g} predicted and {extracted:g} extracted "
                              f"cannot be compared")
    ratio = predicted / extracted
    return runlog.Result(check, corner, abs(ratio - 1) <= BOUND,
                         f"{predicted:.4g} {unit} predicted against {extracted:.4g} extracted, {ratio:.3f}")


def read_design(path=DESIGN):
    try:
        return json.loads(runlog.text(path, PredictionError))
    except json.JSONDecodeError as error:
        raise PredictionError(f"{path}: not JSON ({error})") from None


def predicted(design, path, *keys):
    value = design
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise PredictionError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PredictionError(f"{path}: {'.'.join(keys)} = {value!r} is not a number")
    return float(value)


def power_spread(run):
    """sigma/mean of csa_power_uw over the mismatch samples of the offset bench at tt."""
    folders = sorted(pathlib.Path(run, "spec", "offset").glob(f"{MISMATCH_CORNER}_sample_*"))
    if len(folders) < 2:
        raise PredictionError(f"{run}: the offset bench has fewer than two samples at {MISMATCH_CORNER}")
    powers = [runlog.read(folder / "run.log", ("csa_power_uw",), PredictionError)["csa_power_uw"]
              for folder in folders]
    return statistics.stdev(powers) / statistics.fmean(powers), len(powers)


def dnl_spread(run, corner):
    """The sample sigma of the MSB step's DNL (LSB) over the dac bench's mismatch samples at one corner."""
    folders = sorted(pathlib.Path(run, "spec", "dac").glob(f"{corner}_sample_*"))
    if len(folders) < 2:
        raise PredictionError(f"{run}: the dac bench has fewer than two samples at {corner}")
    steps = [runlog.read(folder / "run.log", ("dnl_msb_lsb",), PredictionError)["dnl_msb_lsb"] for folder in folders]
    return statistics.stdev(steps), len(steps)


def fingers(netlist, model, length, gate, channel):
    """Instance names of the extracted afe's devices of one model and length with their gate on the net
    named and their drain and source on the pair of nets, either way round (Magic names a net's pieces
    NET__* and lists a finger's drain and source as it finds them)."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("X") or words[5] != model:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            same = abs(float(sizes["l"]) - length) < 1e-6
        except (KeyError, ValueError):
            raise PredictionError(f"extracted device {words[0]} has no length: {line.strip()}") from None
        ends = sorted(word.split("__")[0] for word in (words[1], words[3]))
        if same and words[2].split("__")[0] == gate and ends == sorted(channel):
            found.append(words[0].lower())
    return found


def operating_point(folder, netlist_path, corner, inputs, sources):
    """{device: (gm, current, fingers)} of MN1 and MP1 in the extracted afe at one corner; inputs holds
    each one's (length, fingers) as sized, sources the benches' currents and voltages."""
    netlist_path = pathlib.Path(netlist_path)
    netlist = runlog.text(netlist_path, PredictionError)
    names = {}
    for device, (model, _, gate, channel) in INPUTS.items():
        length, count = inputs[device]
        names[device] = fingers(netlist, model, length, gate, channel)
        if len(names[device]) != count:
            raise PredictionError(f"{netlist_path}: {len(names[device])} fingers of {device} found, "
                                  f"the design has {count}")
    probes = []
    for device, instances in names.items():
        model = INPUTS[device][0]
        for quantity in ("gm", "id"):
            terms = " + ".join(f"@m.xdut.{name}.m{model}[{quantity}]" for name in instances)
            probes += [f"let {device.lower()}_{quantity} = {terms}", f"print {device.lower()}_{quantity}"]
    deck = "\n".join([
        f"* extracted afe operating point at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
        f".include {netlist_path.resolve()}",
        f"Vdd vdd 0 {corner.vdd:g}", f"Vdisc vdd_disc 0 {corner.vdd:g}", "Vss vss 0 0",
        f"Iref iref 0 {sources['iref']:g}", f"Idisc idisc 0 {sources['idisc']:g}", f"Vbl vbl 0 {sources['vbl']:g}",
        f"Vth vth 0 {sources['vth']:g}", "Cdet in 0 100f",
        "Xdut vdd vss in csa_out iref vbl vdd_disc vth idisc hit afe",
        ".control", "op", *probes, ".endc", ".end", ""])
    try:
        log = spice.run(folder, deck, "op")
    except spice.SpiceError as error:
        raise PredictionError(str(error)) from None
    found = {}
    for device, instances in names.items():
        values = []
        for quantity in ("gm", "id"):
            match = re.search(rf"(?m)^{device.lower()}_{quantity} = (\S+)", log)
            if not match:
                raise PredictionError(f"{folder}/op.log: no {device.lower()}_{quantity}")
            values.append(abs(float(match[1])))
        found[device] = (*values, len(instances))
    return found


def report(run=RUN, design_path=DESIGN, pending=PENDING, limits=kit.LIMITS, spec_path=SPEC, work=None,
           dac_path=DAC_DESIGN):
    """The lines to print and whether every check agrees with the pending list."""
    design = read_design(design_path)
    dac = read_design(dac_path)
    corners = kit.corners(limits)
    sources = bench_sources(spec_path)
    inputs = {device: (predicted(design, design_path, "cells", "csa", "sizes", f"{key}_l"),
                       int(predicted(design, design_path, "cells", "csa", "sizes", f"{key}_nf")))
              for device, (_, key, _, _) in INPUTS.items()}
    results = []
    spread, samples = power_spread(run)
    results.append(held("core_current", MISMATCH_CORNER,
                        predicted(design, design_path, "predictions", MISMATCH_CORNER, "power_sigma"), spread,
                        f"sigma/mean ({samples} samples)"))
    for corner in CORNERS:
        if corner not in corners:
            raise PredictionError(f"{limits}: no corner {corner}")
        noise = runlog.read(pathlib.Path(run, "spec", "noise", corner, "run.log"), ("enc_e", "csa_jitter_ps"),
                            PredictionError)
        results.append(held("enc", corner, predicted(design, design_path, "predictions", corner, "enc_e"),
                            noise["enc_e"], "e-"))
        results.append(held("csa_jitter", corner,
                            predicted(design, design_path, "predictions", corner, "csa_jitter_ps"),
                            noise["csa_jitter_ps"], "ps"))
        folder = pathlib.Path(work or pathlib.Path(run).parent / "predictions", corner)
        points = operating_point(folder, pathlib.Path(run, "spec", "pulse", corner, "cells.spice"), corners[corner],
                                 inputs, sources)
        for device, (gm, _, count) in points.items():
            results.append(held("gm", corner,
                                predicted(design, design_path, "operating_points", corner, device, "gm_us"), gm * 1e6,
                                f"uS ({device}, {count} fingers)"))
    for corner in CORNERS:
        found, samples = dnl_spread(run, corner)
        results.append(held("dac_dnl", corner, predicted(dac, dac_path, "predictions", corner, "dnl_sigma_lsb"), found,
                            f"LSB sigma of the MSB step ({samples} samples)"))
    for check, (bench, figure, unit) in TIMING.items():
        for corner in corners:
            found = runlog.read(pathlib.Path(run, "spec", bench, corner, "run.log"), (figure,), PredictionError)
            results.append(held(check, corner, predicted(design, design_path, "predictions", corner, figure),
                                found[figure], unit))
    return runlog.agreement(results, CHECKS, runlog.listed(pending, PREFIX, CHECKS, PredictionError), PREFIX, pending)


def bench_sources(spec_path):
    """The benches' sources from the spec file, with the channel at rest."""
    spec = shared.read_spec(spec_path)
    return {"iref": spec.iref, "idisc": spec.idisc, "vbl": spec.vbl, "vth": VTH_AT_REST}
