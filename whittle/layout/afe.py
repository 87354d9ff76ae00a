"""Layout of afe, the pixel channel's top cell: the csa and the disc, both mirrored, side by side (trimdac follows).

Every port of afe is a label on metal in this top cell (architecture 3.4): csa_out is the csa's output
track, so benches can probe it under a layout fault. The csa is mirrored so that its out track, which
starts near the csa's left edge, ends near the disc; unmirrored, the join ran 91 um along the csa's
channel and put 33 fF more on csa_out. The disc sits at the height where its vss track lines up with
the csa's, and met1 in this cell joins the csa's out to the disc's in and the two vss.
"""

from __future__ import annotations

import klayout.db as kdb

from . import primitives as prim
from .channel import TRACK_H, snap

# afe port -> (cell, the net whose track carries it)
PORTS = {"vdd": ("csa", "vdd"), "vss": ("csa", "vss"), "in": ("csa", "in"), "csa_out": ("csa", "out"),
         "iref": ("csa", "iref"), "vbl": ("csa", "vbl"),
         "vdd_disc": ("disc", "vdd"), "vth": ("disc", "vth"), "idisc": ("disc", "idisc"), "hit": ("disc", "out")}
# csa net -> disc net, joined in this cell
JOINS = {"out": "in", "vss": "vss"}
GAP = 1.4  # csa to disc, bounding box to bounding box; nwell.2a asks 1.27 between their wells


def draw(layout, csa_cell, csa_tracks, disc_cell, disc_tracks):
    """Draw cell afe with csa_cell at the origin and disc_cell beside it; labels each port on its track."""
    cell = layout.create_cell("afe")

    # the csa mirrored in place, so that its out track ends near the disc
    box = csa_cell.dbbox()
    mirror = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(box.left + box.right, 0))
    cell.insert(kdb.DCellInstArray(csa_cell.cell_index(), mirror))
    csa_tracks = {net: mirror * track for net, track in csa_tracks.items()}

    # disc mirrored in place beside the csa, vss on vss: its input pair, on the disc's right, faces csa out
    disc_box = disc_cell.dbbox()
    flip = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(disc_box.left + disc_box.right, 0))
    disc_tracks = {net: flip * track for net, track in disc_tracks.items()}
    dx = snap(box.right + GAP - disc_box.left)
    dy = snap(csa_tracks["vss"].center().y - disc_tracks["vss"].center().y)
    cell.insert(kdb.DCellInstArray(disc_cell.cell_index(), kdb.DTrans(kdb.DVector(dx, dy)) * flip))
    tracks = {"csa": csa_tracks, "disc": {net: track.moved(dx, dy) for net, track in disc_tracks.items()}}

    # joins: along the csa's track into the gap, then up or down to the disc's
    for csa_net, disc_net in JOINS.items():
        start, end = tracks["csa"][csa_net], tracks["disc"][disc_net]
        turn = snap(box.right + GAP / 2)
        y0, y1 = snap(start.center().y), snap(end.center().y)
        points = [(snap(start.right - TRACK_H / 2), y0), (turn, y0), (turn, y1), (snap(end.left + TRACK_H / 2), y1)]
        prim.wire(cell, "met1", points if y0 != y1 else [points[0], points[-1]], TRACK_H)

    for port, (name, net) in PORTS.items():
        box = tracks[name][net]
        prim.label(cell, "met1", port, snap(box.right - 0.15), snap(box.center().y))
    return cell
