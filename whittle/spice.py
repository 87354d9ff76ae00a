"""The project's ngspice runner: one run folder, one thread, the kit's start-up settings, and readers
for what a run writes (binary raw files through spicelib, and wrdata columns). A run that fails raises
SpiceError with one line naming its log.
"""

import os
import pathlib
import re
import subprocess

import numpy as np
from spicelib import RawRead, SpiceReadException

# The kit's ss models stop on a BSIM4 parameter check (Pclm < 0) without the last two lines (DR-17).
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

_ERROR = re.compile(r"^\s*(error\b|fatal\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
                    r"|.*could not find a valid modelname|.*unable to find definition of model"
                    r"|.*undefined parameter|.*no such vector|.*unknown (subckt|model))", re.I)


class SpiceError(Exception):
    """An ngspice run that failed, or a file it wrote that cannot be read; log is a failed run's log."""

    def __init__(self, message, log=None):
        super().__init__(message)
        self.log = log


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
        raise SpiceError(f"ngspice failed ({reason}); see {log}", log)
    return text


def _reason(lines, number):
    # ngspice puts the card and the cause on the two lines after "Error on line N"
    if lines[number].startswith("Error on line") and number + 2 < len(lines):
        card = " ".join(lines[number + 1].split())
        return f"{lines[number + 2].strip()}: {card[:80]}"
    return lines[number].strip()[:120]


def read_raw(path):
    """The plots of a binary ngspice raw file (several may be appended), each {vector name: array}.

    spicelib's RawRead does the reading. It passes over a later plot whose header is cut off, and
    over a tail too short to hold a header, without a word, so every plot's vectors are held to its
    announced point count and the plots' bytes to the file's size.
    """
    path = pathlib.Path(path)
    try:
        size = path.stat().st_size
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots, used = [], 0
        for plot in raw.plots:
            plots.append(_plot(path, plot))
            used += sum(len(line.encode(plot.encoding)) + 1 for line in plot.header)
            used += sum(vector.nbytes for vector in plots[-1].values())
    except OSError as error:
        raise SpiceError(f"{path}: cannot be read ({error.strerror})") from None
    except KeyError as error:
        raise SpiceError(f"{path}: garbled (a header lacks {error.args[0]!r})") from None
    except (SpiceReadException, LookupError, ValueError, UnicodeError, NotImplementedError) as error:
        reason = (str(error).splitlines() or [type(error).__name__])[0][:100].rstrip(".")
        if "not enough data" in reason.lower():
            raise SpiceError(f"{path}: {reason}; the file is cut off") from None
        raise SpiceError(f"{path}: garbled ({reason})") from None
    if not plots:
        raise SpiceError(f"{path}: header cut off; no whole plot" if size else f"{path}: empty")
    if used != size:
        raise SpiceError(f"{path}: its whole plots take {used} of {size} bytes; the file is cut off or garbled")
    return plots


def _plot(path, plot):
    if plot.raw_type != "binary:":
        raise SpiceError(f"{path}: an ascii raw file; the runner writes binary ones")
    vectors = {}
    for name in plot.get_trace_names():
        vector = np.asarray(plot.get_trace(name).get_wave())
        if len(vector) != plot.nPoints:
            raise SpiceError(f"{path}: {plot.nPoints} points announced, {len(vector)} read in {name}")
        vectors[name] = vector.copy()
    return vectors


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
