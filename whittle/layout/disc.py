"""Layout of disc, the discriminator, from the sizes in xschem/disc.tcl.

The devices and nets are those of xschem/disc.sch. nfets sit in one row below the met1 channel, pfets
above it in two nwells: vdd for the output, bias and tail devices on the left, tail for the input pair on
the right. The gain stage and the inverter sit under their pmos partners, so that drive stays short, and
the MN3/MN4 mirror lies toward the pair, side by side. The pair is drawn in common centroid as MP1A MP2A
MP2B MP1B, four equal halves of mp1_nf/2 fingers with a dummy gate at both ends of each, so that every
half sees the same neighbours. The schematic keeps one MP1 and one MP2, and LVS merges the halves.
"""

from __future__ import annotations

import dataclasses

from whittle import params

from . import channel

PARAMS = "xschem/disc.tcl"
PORTS = ["vdd", "vss", "in", "vth", "out", "idisc", "load_in", "load_vth"]

# name, kind, size key, fingers key (None: one finger), d, g, s, b
DEVICES = [
    ("MN6", "nfet", "mn6", None, "out", "drive", "vss", "vss"),
    ("MN5", "nfet", "mn5", "mn5_nf", "drive", "load_vth", "vss", "vss"),
    ("MN4", "nfet", "mn3", "mn3_nf", "load_vth", "load_in", "vss", "vss"),
    ("MN3", "nfet", "mn3", "mn3_nf", "load_in", "load_in", "vss", "vss"),
    ("MP6", "pfet", "mp6", None, "out", "drive", "vdd", "vdd"),
    ("MP5", "pfet", "mp5", "mp5_nf", "drive", "idisc", "vdd", "vdd"),
    ("MPB", "pfet", "mpb", None, "idisc", "idisc", "vdd", "vdd"),
    ("MPT", "pfet", "mpt", "mpt_nf", "tail", "idisc", "vdd", "vdd"),
    ("MP1", "pfet_lvt", "mp1", "mp1_nf", "load_in", "in", "tail", "tail"),
    ("MP2", "pfet_lvt", "mp1", "mp1_nf", "load_vth", "vth", "tail", "tail"),
]
# the input pair's halves left to right (ABBA)
PAIR = [("MP1A", "MP1"), ("MP2A", "MP2"), ("MP2B", "MP2"), ("MP1B", "MP1")]
DUMMIES = 1
# tracks from the n row up. in sits four tracks above vss, as the csa's out does, so that afe joins the
# two with straight met1. Its neighbours are the quiet bias idisc and vth, which keep the load nodes' and
# drive's swings off csa_out.
ORDER = ["vss", "load_in", "load_vth", "idisc", "in", "vth", "drive", "out", "tail", "vdd"]


def devices(path=PARAMS):
    """The disc's schematic Devices with their sizes from the parameter file."""
    values = params.read(path, "disc")
    found = channel.read_devices(DEVICES, values, path)
    pair = next(d for d in found if d.name == "MP1")
    if pair.nf % 2:
        raise params.ParamError(f"{path}: field mp1_nf = {pair.nf} must be even, for two halves of the pair")
    return found


def layout_devices(path=PARAMS):
    """The Devices as drawn: the schematic's, with MP1 and MP2 each split into two halves of the pair."""
    found = devices(path)
    whole = {d.name: d for d in found}
    halves = [dataclasses.replace(whole[of], name=name, w=whole[of].w / 2, nf=whole[of].nf // 2, dummies=DUMMIES,
                                  mirror=index >= len(PAIR) // 2)
              for index, (name, of) in enumerate(PAIR)]
    return [d for d in found if d.name not in ("MP1", "MP2")] + halves


def draw(layout, path=PARAMS):
    """Draw cell disc into layout; returns (cell, tracks, the Devices as drawn)."""
    found = layout_devices(path)
    n_row = [d for d in found if d.kind.startswith("n")]
    vdd = [d for d in found if d.well == "vdd"]
    pair = [next(d for d in found if d.name == name) for name, _ in PAIR]
    cell, tracks = channel.place(layout, "disc", n_row, [vdd, pair], [], ORDER, PORTS)
    return cell, tracks, found
