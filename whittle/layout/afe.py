"""Layout of afe, the pixel channel's top cell. For now it holds the csa only (disc and trimdac follow).

Every port of afe is a label on metal in this top cell (architecture 3.4): csa_out is the csa's output
track, so benches can probe it under a layout fault.
"""

from __future__ import annotations

import klayout.db as kdb

from . import csa, primitives as prim
from .channel import snap

# afe port -> the csa net whose track carries it
PORTS = {"vdd": "vdd", "vss": "vss", "in": "in", "csa_out": "out", "iref": "iref", "vbl": "vbl"}


def draw(layout, csa_cell, tracks):
    """Draw cell afe with csa_cell placed at the origin; labels each port on the csa's track."""
    cell = layout.create_cell("afe")
    cell.insert(kdb.CellInstArray(csa_cell.cell_index(), kdb.Trans()))
    for port, net in PORTS.items():
        box = tracks[net]
        prim.label(cell, "met1", port, snap(box.right - 0.15), snap(box.center().y))
    return cell
