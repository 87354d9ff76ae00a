"""The project's ngspice runner: one run folder, one thread, the kit's start-up settings, and readers
for what a run writes (binary raw files and wrdata columns). A run that fails raises SpiceError with
one line naming its log.
"""

import os
import pathlib
import re
import subprocess

import numpy as np

# The kit's ss models stop on a BSIM4 parameter check (Pclm < 0) without the last two lines (DR-17).
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

_ERROR = re.compile(r"^\s*(error\b|fatal\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
                    r"|.*could not find a valid modelname|.*unable to find definition of model"
                    r"|.*undefined parameter|.*no such vector|.*unknown (subckt|model))", re.I)


class SpiceError(Exception):
    """An ngspice run that failed, or a file it wrote that cannot be read."""


def version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError:
        raise SpiceError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise SpiceError(f"ngspice --version gave no version: {done.stdout.strip()[:80]!r}")
    return f"ngspice-{found[1]}"


def run(folder, deck, name="deck"):
    """Write the deck into its own folder with the kit's .spiceinit, run ngspice in batch, return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment)
    except OSError:
        raise SpiceError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    lines = text.split("\n")
    errors = [number for number, line in enumerate(lines) if _ERROR.match(line)]
    if errors or done.returncode != 0:
        reason = _reason(lines, errors[0]) if errors else f"exit status {done.returncode}"
        raise SpiceError(f"ngspice failed ({reason}); see {log}")
    return text


def _reason(lines, number):
    # ngspice puts the card and the cause on the two lines after "Error on line N"
    if lines[number].startswith("Error on line") and number + 2 < len(lines):
        card = " ".join(lines[number + 1].split())
        return f"{lines[number + 2].strip()}: {card[:80]}"
    return lines[number].strip()[:120]


def read_raw(path):
    """The plots of a binary ngspice raw file (several may be appended), each {vector name: array}."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"{path}: cannot be read ({error.strerror})") from None
    plots, at = [], 0
    while at < len(data):
        plot, at = _plot(path, data, at)
        plots.append(plot)
    if not plots:
        raise SpiceError(f"{path}: holds no plot")
    return plots


def _plot(path, data, at):
    header, names = {}, []
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise SpiceError(f"{path}: header cut off")
        key, _, value = data[at:end].decode("latin-1").partition(":")
        at = end + 1
        if key == "Binary":
            break
        if key == "Values":
            raise SpiceError(f"{path}: an ascii raw file; the runner writes binary ones")
        if key == "Variables":
            for _ in range(_count(path, header, "No. Variables")):
                end = data.find(b"\n", at)
                words = data[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 3:
                    raise SpiceError(f"{path}: garbled variable line {words}")
                names.append(words[1])
            continue
        header[key.strip()] = value.strip()
    count, points = _count(path, header, "No. Variables"), _count(path, header, "No. Points")
    width = 2 if "complex" in header.get("Flags", "") else 1
    size = points * count * width * 8
    if at + size > len(data):
        raise SpiceError(f"{path}: {points} points announced, the file is cut off")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=at).reshape(points, count * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index].copy() for index, name in enumerate(names)}, at + size


def _count(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header lacks {key!r}") from None


def read_columns(path, width):
    """The rows of a wrdata file (one scale column, then width values), as an array (rows, width)."""
    path = pathlib.Path(path)
    try:
        rows = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise SpiceError(f"{path}: cannot be read ({error})") from None
    except ValueError as error:
        raise SpiceError(f"{path}: not rows of numbers ({str(error).splitlines()[0][:80]})") from None
    if rows.shape[0] == 0 or rows.shape[1] != width + 1:
        raise SpiceError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected {width + 1} columns")
    return rows[:, 1:]
