"""The kit's devices, the specification's corners, and the model lines for a corner, file by file.

Models come from the kit's combined library (sky130.lib.spice under $PDK_ROOT/sky130A/libs.tech/combined).
A `.lib` card there costs about 6 s a start, so the section's cards are written out as `.param` and
`.include` lines with whole paths (0.3 s a start). Any problem stops with one line (KitError).
"""

import dataclasses
import os
import pathlib
import re
import tomllib

KIT = "sky130A"
LIMITS = pathlib.Path("signoff/afe.limits.toml")


class KitError(Exception):
    """A device, corner, kit folder or limits file that cannot serve."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    lmin: float
    wmin: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {device.name: device for device in (
    Device("nfet_01v8", "n", 0.15, 0.42),
    Device("pfet_01v8", "p", 0.15, 0.42),
    Device("nfet_01v8_lvt", "n", 0.15, 0.42),
    Device("pfet_01v8_lvt", "p", 0.35, 0.42),
)}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"
    vdd: float | None = None


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; this kit's devices here: {', '.join(DEVICES)}")
    return DEVICES[name]


def corners(limits=LIMITS):
    """{name: Corner} of the specification's [[corner]] tables."""
    limits = pathlib.Path(limits)
    try:
        table = tomllib.loads(limits.read_text())
    except OSError as error:
        raise KitError(f"{limits}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits}: not TOML ({error})") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            name, process, temp = entry["name"], entry["process"], float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise KitError(f"{limits}: a [[corner]] needs name, process and temp: {entry}") from None
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise KitError(f"{limits}: corner {name} has process {process!r}")
        vdd = entry.get("vdd")
        if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float))):
            raise KitError(f"{limits}: corner {name} has vdd {vdd!r}")
        found[name] = Corner(name, process, temp, entry.get("res", "typ"), entry.get("cap", "typ"),
                             None if vdd is None else float(vdd))
    if not found:
        raise KitError(f"{limits}: no [[corner]]")
    return found


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = pathlib.Path(root, KIT, "libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise KitError(f"{path}: the kit's combined model library is missing")
    return path


def model_lines(corner, mismatch=False):
    """The corner's section of the kit library as .param and .include lines with whole paths."""
    path = library()
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise KitError(f"{path}: no section {section}")
    lines = []
    for line in found[1].split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".include" and len(words) == 2:
            name = _passive(words[1].strip("\"'"), corner)
            lines.append(f".include {path.parent / name}")
        elif words[0] == ".param":
            lines.append(line.strip())
        else:
            raise KitError(f"{path}: section {section} holds a card this reader does not know: {line.strip()[:60]}")
    for line in lines:
        if line.startswith(".include") and not pathlib.Path(line.split(None, 1)[1]).is_file():
            raise KitError(f"{path}: section {section} names a missing file, {line.split(None, 1)[1]}")
    return lines


def _passive(name, corner):
    # the kit pairs its transistor sections with nominal passives only
    if corner.res == "typ" and corner.cap == "typ":
        return name
    name = name.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
    return name.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
