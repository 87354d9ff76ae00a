"""Layout of csa, the charge-sensitive amplifier (doc/csa.md), from the sizes in xschem/csa.tcl.

The devices and nets are those of xschem/csa.sch; LVS holds the two equal. nfets in one row below a
channel of met1 tracks, pfets above it in two nwells: vdd for most, iref for the pseudo-resistor pair
(MPR, MPD), whose bulk is their source. The MIMs (CC, CF and the cascode bias's CN and CP) lie in a row
above the pfets.
"""

from __future__ import annotations

from whittle import params

from . import channel
from .channel import Cap

PARAMS = "xschem/csa.tcl"
PORTS = ["vdd", "vss", "in", "out", "iref", "vbl"]

# name, kind, size key, fingers key (None: one finger), d, g, s, b
DEVICES = [
    ("MN1", "nfet", "mn1", "mn1_nf", "n1", "in", "vss", "vss"),
    ("MN2", "nfet", "mn2", "mn2_nf", "out", "vcn", "n1", "vss"),
    ("MNK2", "nfet_lvt", "mnk", "mnk_nf", "in", "vbl", "kt", "vss"),
    ("MNK1", "nfet_lvt", "mnk", "mnk_nf", "km", "out", "kt", "vss"),
    ("MNKT", "nfet", "mnkt", None, "kt", "kx", "vss", "vss"),
    ("MNX", "nfet", "mnx", "mnx_nf", "kx", "kx", "vss", "vss"),
    ("MNCN", "nfet", "mncn", None, "vcn", "vcn", "vss", "vss"),
    ("MNB", "nfet", "mnb", None, "vcp", "vcn", "vss", "vss"),
    ("MND", "nfet", "mnd", None, "vgr", "kx", "vss", "vss"),
    ("MPK4", "pfet", "mpk", "mpk_nf", "in", "km", "vdd", "vdd"),
    ("MPK3", "pfet", "mpk", "mpk_nf", "km", "km", "vdd", "vdd"),
    ("MPX", "pfet", "mpx", None, "kx", "iref", "vdd", "vdd"),
    ("MP2", "pfet", "mp2", "mp2_nf", "out", "vcp", "p1", "vdd"),
    ("MP1", "pfet", "mp1", "mp1_nf", "p1", "inp", "vdd", "vdd"),
    ("MPREF", "pfet", "mpref", "mpref_nf", "iref", "iref", "vdd", "vdd"),
    ("MPA", "pfet", "mpa", None, "vcn", "iref", "vdd", "vdd"),
    ("MPCP", "pfet", "mpcp", None, "vcp", "vcp", "vdd", "vdd"),
    ("MPD", "pfet_lvt", "mpd", "mpd_nf", "vgr", "vgr", "iref", "iref"),
    ("MPR", "pfet_lvt", "mpr", None, "inp", "vgr", "iref", "iref"),
]
# left to right in the MIM row above the p row
CAPS = [("CC", "cc", "in", "inp"), ("CF", "cf", "in", "out"), ("CN", "cn", "vcn", "vss"), ("CP", "cp", "vcp", "vdd")]
# tracks from the n row up. in and out are four tracks apart with bias nets between (their coupling
# adds to CF); km, which follows out inside the Krummenacher network, is kept away from in and out.
ORDER = ["vss", "kt", "n1", "vcn", "out", "kx", "vcp", "vbl", "in", "inp", "vgr", "km", "p1", "iref", "vdd"]


def devices(path=PARAMS):
    """The csa's Devices and Caps with their sizes from the parameter file."""
    values = params.read(path, "csa")
    found = channel.read_devices(DEVICES, values, path)
    caps = []
    for name, key, top, bot in CAPS:
        w, l = params.need(values, path, f"{key}_w", f"{key}_l")
        caps.append(Cap(name, w, l, top, bot))
    return found, caps


def draw(layout, path=PARAMS):
    """Draw cell csa into layout; returns (cell, tracks)."""
    found, caps = devices(path)
    n_row = [d for d in found if d.kind.startswith("n")]
    lvt = [d for d in found if d.well == "iref"]
    vdd = [d for d in found if d.well == "vdd"]
    return channel.place(layout, "csa", n_row, [vdd, lvt], caps, ORDER, PORTS)
