"""The whittle command. A bad input or a failed run prints one line and exits with status 2, and
leaves no output behind: results are staged and moved into place only when every run has passed.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time

import pandas as pd

from whittle import jitter, kit, pelgrom, plots, predictions, spice, table, template
from whittle.size import afe, csa, disc, shared, trimdac

DEFAULT_DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
PROBLEMS = (kit.KitError, spice.SpiceError, table.TableError, pelgrom.PelgromError, shared.SizeError,
            jitter.JitterError, template.TemplateError, predictions.PredictionError)
BLOCKS = ("afe", "trimdac")
# the parameter files every netlist sources, in the Makefile's order
PARAMETERS = ("csa.tcl", "disc.tcl", "trimdac.tcl")


class UsageError(Exception):
    """A command line that cannot be read."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def parser():
    top = Parser(prog="whittle", description="Sizes SKY130 pixel front-ends from gm/ID tables.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    tables = commands.add_parser("table", help="gm/ID tables and Pelgrom fits from batch ngspice")
    tables.add_argument("--devices", default=",".join(DEFAULT_DEVICES), help="comma-separated kit devices")
    tables.add_argument("--corners", help="comma-separated corner names of the limits file (default: all)")
    tables.add_argument("--out", default="build/tables", type=pathlib.Path)
    tables.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    tables.add_argument("--wf", type=float, default=1.0, help="finger width in um, as the layout draws it")
    tables.add_argument("--lengths", default=",".join(f"{value:g}" for value in table.DEFAULT_LENGTHS))
    tables.add_argument("--vgs-step", type=float, default=0.025)
    tables.add_argument("--vds-step", type=float, default=0.05)
    tables.add_argument("--vsb", default="0,0.2,0.4,0.6")
    tables.add_argument("--pairs", type=int, default=200, help="Monte Carlo pairs a geometry")
    tables.add_argument("--limits", default=str(kit.LIMITS), help="the specification's corners")
    size = commands.add_parser("size", help="size a block from the tables against its specification")
    size.add_argument("block", help="the block to size: afe (csa and disc) or trimdac")
    size.add_argument("--spec", required=True, type=pathlib.Path, help="the block's specification, e.g. specs/pixel_afe.toml")
    size.add_argument("--out", default="build/gen", type=pathlib.Path)
    size.add_argument("--tables", default="build/tables", type=pathlib.Path, help="where `whittle table` wrote")
    size.add_argument("--bits", type=int, default=trimdac.BITS, help="the trim DAC's bits (trimdac)")
    size.add_argument("--design", default=pathlib.Path("design/afe.json"), type=pathlib.Path,
                      help="the sized channel that the trim DAC serves (trimdac)")
    checks = commands.add_parser("jitter", help="the jitter bench's own checks on a sign-off run")
    checks.add_argument("--run", default=jitter.RUN, type=pathlib.Path, help="the sign-off run's folder")
    checks.add_argument("--limits", default=str(kit.LIMITS), help="the specification's corners")
    checks.add_argument("--pending", default=jitter.PENDING, type=pathlib.Path, help="the list of open items")
    held = commands.add_parser("predictions", help="the sizing's predictions against a sign-off run")
    held.add_argument("--run", default=predictions.RUN, type=pathlib.Path, help="the sign-off run's folder")
    held.add_argument("--design", default=predictions.DESIGN, type=pathlib.Path, help="the sized design file")
    held.add_argument("--dac-design", default=predictions.DAC_DESIGN, type=pathlib.Path,
                      help="the sized trim DAC's design file")
    held.add_argument("--spec", default=predictions.SPEC, type=pathlib.Path, help="the block's specification")
    held.add_argument("--limits", default=str(kit.LIMITS), help="the specification's corners")
    held.add_argument("--pending", default=predictions.PENDING, type=pathlib.Path, help="the list of open items")
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "size":
            return run_size(arguments)
        if arguments.command == "jitter":
            return run_jitter(arguments)
        if arguments.command == "predictions":
            return run_predictions(arguments)
        return run_table(arguments)
    except (UsageError, *PROBLEMS) as error:
        print(f"whittle: {error}", file=sys.stderr)
        return 2


def _numbers(text, what):
    try:
        return tuple(float(word) for word in text.split(","))
    except ValueError:
        raise table.TableError(f"{what} {text!r} is not a comma-separated list of numbers") from None


def run_table(arguments):
    devices = [kit.device(name) for name in arguments.devices.split(",")]
    known = kit.corners(arguments.limits)
    names = arguments.corners.split(",") if arguments.corners else list(known)
    for name in names:
        if name not in known:
            raise kit.KitError(f"unknown corner {name!r}; {arguments.limits} has {', '.join(known)}")
    for what, listed in (("device", arguments.devices.split(",")), ("corner", names)):
        if len(set(listed)) != len(listed):
            raise kit.KitError(f"a {what} is named twice: {','.join(listed)}")
    if "tt" not in known:
        raise kit.KitError(f"{arguments.limits} has no corner tt for the Monte Carlo pairs")
    grid = table.Grid(_numbers(arguments.lengths, "lengths"), arguments.vgs_step, arguments.vds_step,
                      _numbers(arguments.vsb, "VSB"), arguments.wf)
    grid.check(devices)
    if arguments.pairs < 10:
        raise table.TableError(f"--pairs {arguments.pairs}: a sigma needs 10 or more pairs")
    if arguments.jobs < 1:
        raise table.TableError(f"--jobs {arguments.jobs}: needs one worker or more")
    for name in names:
        kit.model_lines(known[name])
    kit.model_lines(known["tt"], mismatch=True)
    version = spice.version()

    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    stage = pathlib.Path(tempfile.mkdtemp(prefix=".stage-", dir=out))
    start = time.monotonic()
    try:
        geometry_rows = _run_all(devices, [known[name] for name in names], known["tt"], grid, arguments, out, stage,
                                 version)
        geometry_rows, kept = _keep_fits(out / "pelgrom_geometries.csv", geometry_rows)
        summary = pelgrom.summary(geometry_rows)
        header = (f"# generator: whittle table (whittle/pelgrom.py)\n# kit: {kit.KIT}, section tt_mm, "
                  f"{known['tt'].temp:g} C, seed {pelgrom.SEED}\n# ngspice: {version}\n")
        _write_csv(summary, stage / "pelgrom.csv", header)
        _write_csv(geometry_rows, stage / "pelgrom_geometries.csv", header)
        plots.pelgrom(geometry_rows, summary, stage / "pelgrom.png")
        for path in sorted(stage.rglob("*")):
            if path.is_file():
                target = out / path.relative_to(stage)
                target.parent.mkdir(parents=True, exist_ok=True)
                os.replace(path, target)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    if kept:
        print(f"whittle table: kept the Pelgrom fits of {', '.join(kept)} from the last run in {out}")
    print(f"whittle table: {len(devices) * len(names)} tables and the Pelgrom fits of {len(devices)} devices "
          f"in {out} ({time.monotonic() - start:.1f} s)")
    return 0


def _keep_fits(path, rows):
    """The new pairs' rows with the last run's rows of every other device, so that a run for some devices
    keeps the fits of the others; and the names of the devices kept."""
    if not path.exists():
        return rows, []
    try:
        old = pd.read_csv(path, comment="#")
    except (OSError, ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise pelgrom.PelgromError(f"{path}: garbled ({str(error).splitlines()[0][:80]}); remove it to start "
                                   f"the fits afresh") from None
    if list(old.columns) != list(rows.columns) or old.isna().any().any():
        raise pelgrom.PelgromError(f"{path}: garbled (columns {','.join(map(str, old.columns))[:80]}); remove it "
                                   f"to start the fits afresh")
    others = old[~old["device"].isin(rows["device"])]
    kept = list(dict.fromkeys(others["device"]))
    return pd.concat([rows, others], ignore_index=True), kept


def _run_all(devices, corners, typical, grid, arguments, out, stage, version):
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {}
        for device in devices:
            futures[pool.submit(_pairs, device, typical, arguments.pairs, out / "runs" / f"{device.name}-pelgrom")] = (
                device.name, "pelgrom")
        for device in devices:
            for corner in corners:
                futures[pool.submit(_table, device, corner, grid, out / "runs" / f"{device.name}-{corner.name}",
                                    stage, version)] = (device.name, corner.name)
        rows = []
        try:
            for future in concurrent.futures.as_completed(futures):
                result, seconds = future.result()
                device, corner = futures[future]
                print(f"whittle table: {device} {corner} {seconds:.1f} s", flush=True)
                if corner == "pelgrom":
                    rows.append(result)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    order = {device.name: index for index, device in enumerate(devices)}
    return pd.concat(sorted(rows, key=lambda frame: order[frame["device"].iloc[0]]), ignore_index=True)


def _pairs(device, corner, pairs, folder):
    start = time.monotonic()
    rows = pelgrom.run(device, corner, pairs, folder)
    (folder / "pairs.raw").unlink()
    return rows, time.monotonic() - start


def _table(device, corner, grid, folder, stage, version):
    start = time.monotonic()
    frame = table.build(device, corner, grid, folder)
    meta = {"generator": "whittle table (whittle/table.py)", "kit": f"{kit.KIT}, section {corner.process} of "
            "libs.tech/combined/sky130.lib.spice", "device": device.model, "corner": corner.name,
            "process": corner.process, "temp_c": f"{corner.temp:g}", "finger_width_um": f"{grid.wf:g}",
            "ngspice": version, "units": table.UNITS}
    table.write(frame, table.path(stage, device.name, corner.name), meta)
    plots.table(frame, stage / device.name / f"{corner.name}.png", f"{device.model} at {corner.name}, W {grid.wf:g} um")
    for path in list(folder.glob("dc*.raw")) + list(folder.glob("noise*.txt")):
        path.unlink()
    return None, time.monotonic() - start


def _write_csv(frame, path, header):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + frame.to_csv(index=False, float_format="%.5g", lineterminator="\n"))


def run_size(arguments):
    """Size the block, write design/, xschem/ and the netlists under --out, and print each row and share."""
    if arguments.block not in BLOCKS:
        raise UsageError(f"unknown block {arguments.block!r}; whittle size knows {', '.join(BLOCKS)}")
    if not pathlib.Path("Makefile").is_file():
        raise UsageError("run whittle size from the project's root: the netlists come from its Makefile")
    spec = shared.read_spec(arguments.spec)
    source = arguments.spec.as_posix()
    if arguments.block == "trimdac":
        candidate, predictions, held = trimdac.size(spec, arguments.tables, arguments.design, arguments.bits)
        values = trimdac.parameters(candidate)
        content = trimdac.design(spec, arguments.design.as_posix(), candidate, predictions, held, values)
        files = {"trimdac.json": content, "trimdac.tcl": trimdac.tcl(values, source)}
        lines = trimdac.report(spec, predictions, held, shared.read_limits(spec.limits))
        cells = ["trimdac"]
    else:
        spec, (candidate, predictions, held), (chosen, found, kept) = afe.channel(spec, arguments.tables)
        values = csa.parameters(candidate)
        disc_values = disc.parameters(chosen)
        content = afe.design(spec, candidate, predictions, held, values,
                             (disc_values, disc.currents(spec, chosen), found, kept))
        files = {"afe.json": content, "csa.tcl": csa.tcl(values, source), "disc.tcl": disc.tcl(disc_values, source)}
        lines = afe.report(spec, afe.combined(predictions, found), held + kept, shared.read_limits(spec.limits))
        cells = ["csa", "disc", "afe"]
    written = _write_sized(arguments.out, files, cells)
    for line in lines:
        print(line)
    print(f"whittle size {arguments.block}: {', '.join(str(path) for path in written)}")
    return 0


def _write_sized(out, files, cells):
    """Stage the design file and parameter files, netlist the cells from them, and move all into out only
    when every step has passed; returns the paths written."""
    out.mkdir(parents=True, exist_ok=True)
    stage = pathlib.Path(tempfile.mkdtemp(prefix=".stage-", dir=out))
    try:
        (stage / "design").mkdir()
        (stage / "xschem").mkdir()
        for name, content in files.items():
            if name.endswith(".json"):
                (stage / "design" / name).write_text(json.dumps(content, indent=1, sort_keys=True) + "\n")
            else:
                (stage / "xschem" / name).write_text(content)
        # the other blocks' committed parameters, because every netlist sources all of them
        sizes = [stage / "xschem" / name if name in files else pathlib.Path("xschem", name) for name in PARAMETERS]
        targets = [str(stage / "cells" / f"{cell}.spice") for cell in cells]
        try:
            done = subprocess.run(["make", "--no-print-directory", "-s", f"GEN={stage}",
                                   f"PARAMS={' '.join(str(path) for path in sizes)}", *targets],
                                  capture_output=True, text=True)
        except OSError:
            raise shared.SizeError("make is not on PATH; the netlists come from the Makefile's xschem call") from None
        if done.returncode != 0:
            last = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
            raise shared.SizeError(f"make netlist failed on the sized parameters: {last[-1][:160]}")
        staged = [path for path in sorted(stage.rglob("*")) if path.is_file() and path.suffix in (".json", ".tcl", ".spice")]
        written = []
        for path in staged:
            target = out / path.relative_to(stage)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            written.append(target)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return written


def run_jitter(arguments):
    """Print each check at each corner; status 1 where a check and the pending list disagree."""
    return _print_checks(*jitter.report(arguments.run, arguments.limits, arguments.pending))


def run_predictions(arguments):
    """Print each prediction against the extraction; status 1 where a check and the pending list disagree."""
    return _print_checks(*predictions.report(arguments.run, arguments.design, arguments.pending, arguments.limits,
                                             arguments.spec, dac_path=arguments.dac_design))


def _print_checks(lines, agree):
    for line in lines:
        print(line)
    return 0 if agree else 1
