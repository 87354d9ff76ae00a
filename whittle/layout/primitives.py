"""Layout primitives for sky130A, drawn with klayout.db from the design rules.

Every function takes a kdb.Cell (its layout's dbu must be 0.001 um) and sizes and places in um, and draws
flat into that cell. Inside, all arithmetic is in integer nm on the 5 nm manufacturing grid (x.1b), so a
shape is on grid by construction; an argument off the grid is refused, never rounded. What comes back is
plain data: boxes are kdb.DBox in um, pins are met1..met4 boxes a caller can route to or label.

No kit PCell or kit cell is used: the numbers below are the rules of the kit's KLayout deck
(libs.tech/klayout/drc/sky130A_mr.drc) and of Magic's tech file (drc section), each named after its rule.

    mos(cell, kind, w, l, nf, dummies, x, y)    -> Mos: pins g, s, d (met1), gates, bbox
    mos_row(cell, kind, w, l, units, unit_nf)   -> MosRow: pins g, s (met1), a drain strap per unit, gates
    contacts(cell, cut, box)                    -> CutArray: as many cuts as fit at the rule's enclosure
    via_stack(cell, box, bottom, top)           -> ViaStack: metal boxes and cut counts, li1/met1 .. met4
    tap(cell, kind, box)                        -> Tap: ptap or ntap, contacted to met1
    guard_ring(cell, kind, inner, width)        -> GuardRing: closed tap ring, met1 all the way round
    mim(cell, w, l, x, y)                       -> Mim: sky130_fd_pr__cap_mim_m3_1, pins top (met4), bot (met3)
    wire(cell, layer, shape, width)             -> kdb.DBox of what was drawn
    label(cell, layer, text, x, y, pin)         -> kdb.DText on the metal's label purpose
    off_grid(cell) / check_grid(cell)           -> the shapes that leave the 5 nm grid
"""

from __future__ import annotations

import dataclasses
import math
import numbers

import klayout.db as kdb

GRID = 5  # nm (x.1b)

# GDS (layer, datatype) of the drawing purposes; checked against sky130A.lyp and Magic's cifinput calma lines.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}
# Magic reads text on purpose 5 as a label (LITXT, MET1TXT ..) and on purpose 16 as a port (LIPIN, MET1PIN ..).
LABEL_PURPOSE = 5
PIN_PURPOSE = 16
METALS = ("li1", "met1", "met2", "met3", "met4")

# Minimum width and area of each conductor (nm, nm^2).
MIN_WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300,  # li.1, m1.1, m2.1, m3.1, m4.1
             "poly": 150, "diff": 150, "tap": 150, "nwell": 840,  # poly.1a, difftap.1, nwell.1
             "nsdm": 380, "psdm": 380, "lvtn": 380, "hvtp": 380,  # nsd.2, psd.2, lvtn.1a, hvtp.1
             "npc": 270, "capm": 1000}  # npc.1, capm.1
# li.6, m1.6, m2.6, m3.6, m4.4a
MIN_AREA = {"li1": 56_100, "met1": 83_000, "met2": 67_600, "met3": 240_000, "met4": 240_000}


@dataclasses.dataclass(frozen=True)
class Cut:
    """A cut layer between two conductors: square size, spacing, and the enclosure that both conductors need,
    as (on every side, on two opposite sides). The larger one goes along whichever axis fits more cuts."""

    layer: str
    bottom: str
    top: str
    size: int
    space: int
    every_side: int
    two_sides: int


CUTS = {
    # licon.1 0.17 square, licon.2 0.17 spacing; licon.5a 0.04 diff enclosure, licon.5c 0.06 on one side;
    # li.5 0.08 on one side.
    "licon_diff": Cut("licon", "diff", "li1", 170, 170, 40, 80),
    # licon.7: 0.12 tap enclosure in one direction; 0.06 across keeps a 0.29 um strip contactable.
    "licon_tap": Cut("licon", "tap", "li1", 170, 170, 60, 120),
    # licon.8 0.05 poly enclosure, licon.8a 0.08 on one side (li.5 likewise); npc drawn 0.1 round the cuts.
    "licon_poly": Cut("licon", "poly", "li1", 170, 170, 50, 80),
    # ct.1 0.17, ct.2 0.19; ct.4 li1 covers it; m1.4 0.03 met1 enclosure, m1.5 0.06 on one side.
    "mcon": Cut("mcon", "li1", "met1", 170, 190, 30, 60),
    # via.1a 0.15, via.2 0.17; via.4a/m2.4 0.055 enclosure, via.5a/m2.5 0.085 on two opposite sides.
    "via": Cut("via", "met1", "met2", 150, 170, 55, 85),
    # via2.1a 0.2, via2.2 0.2; via2.4 0.04 and via2.5 0.085 by met2; m3.4 0.065 by met3 all round.
    "via2": Cut("via2", "met2", "met3", 200, 200, 65, 85),
    # via3.1 0.2, via3.2 0.2; via3.4 0.06 and via3.5 0.09 by met3; m4.3 0.065 by met4 all round.
    "via3": Cut("via3", "met3", "met4", 200, 200, 65, 90),
}
VIA_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
NPC_ENCLOSURE = 100  # Magic grows npc 0.1 round poly contacts; npc.1 0.27 wide then holds for one cut.

# Transistors: the kit's models, their minimum W and L (the kit's device generator: wmin, lmin; poly.1b for pfet lvt).
MOS_KINDS = {
    "nfet": ("sky130_fd_pr__nfet_01v8", 420, 150),
    "pfet": ("sky130_fd_pr__pfet_01v8", 420, 150),
    "nfet_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 420, 150),
    "pfet_lvt": ("sky130_fd_pr__pfet_01v8_lvt", 420, 350),
}
MOS_MAX_NF = 200
CONTACT_TO_GATE = 55  # licon.11: diffusion licon to gate
DIFF_ENCLOSURE_END = 60  # licon.5c: 0.06 diff beyond the outer licon column; the gates enclose the inner ones
POLY_ENDCAP = 130  # poly.8: poly past the diffusion
POLY_CONTACT_TO_DIFF = 235  # licon.9 + psdm.5a: poly licon to p diffusion (licon.14 asks 0.19 of any diffusion)
POLY_SPACE = 210  # poly.2
POLY_BAR_OVERHANG = 65  # poly bar past its outer fingers; 0.28 - 0.065 keeps poly.2 to a neighbouring finger
IMPLANT_ENCLOSURE = 125  # nsd.5a / psd.5a: implant beyond diff or tap
WELL_ENCLOSURE = 180  # diff/tap.8 p diffusion, diff/tap.10 n tap: nwell enclosure
LVTN_ENCLOSURE = 180  # lvtn.4b: lvtn beyond the gate
DIFF_TAP_SPACE = 270  # difftap.3
STRAP = 230  # met1 strap width: one mcon with its m1.4 enclosure
MET1_SPACE = 140  # m1.2

# MIM capacitor sky130_fd_pr__cap_mim_m3_1: the kit's generator allows 2 to 30 um a side.
MIM_MIN, MIM_MAX = 2000, 30000
CAPM_MET3_ENCLOSURE = 140  # capm.3
CAPM_VIA3_ENCLOSURE = 140  # capm.4 (Magic: mimcc 0.06 round the cut, 0.08 inside capm)
MIM_BOTTOM_PIN = 500  # met3 strip beside the plate for the bottom pin


# ----------------------------------------------------------------------------------------------------- values


def _nm(value, name, positive=False):
    """um -> integer nm on the 5 nm grid; a ValueError names the argument otherwise."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}={value!r} is not a finite number of um")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID:
        raise ValueError(f"{name}={value!r} um is not on the 5 nm grid")
    if positive and nm <= 0:
        raise ValueError(f"{name}={value!r} um must be above zero")
    return nm


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ValueError(f"{name}={value!r} must be an integer of at least {least}")
    return int(value)


def _box_nm(box, name):
    if not isinstance(box, kdb.DBox) or box.empty():
        raise ValueError(f"{name}={box!r} must be a non-empty kdb.DBox in um")
    return kdb.Box(*(_nm(v, name) for v in (box.left, box.bottom, box.right, box.top)))


def _um(box):
    return kdb.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _layer(cell, name, purpose=None):
    layout = cell.layout()
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"the layout's dbu is {layout.dbu} um; the primitives draw in 0.001 um (1 nm) units")
    if name not in LAYERS:
        raise ValueError(f"layer={name!r} is not one of {', '.join(LAYERS)}")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


class _Pen:
    """Draws boxes and regions on named layers of one cell and keeps the bounding box of what it drew."""

    def __init__(self, cell):
        self.cell, self.bbox = cell, kdb.Box()

    def box(self, layer, box):
        assert all(v % GRID == 0 for v in (box.left, box.bottom, box.right, box.top)), box
        self.cell.shapes(_layer(self.cell, layer)).insert(box)
        self.bbox += box
        return box

    def region(self, layer, region):
        self.cell.shapes(_layer(self.cell, layer)).insert(region)
        self.bbox += region.bbox()


def _grown(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


def _legal(layer, box):
    """box widened to the layer's minimum width, then lengthened along its long side to its minimum area,
    both about the centre and on grid."""
    least = MIN_WIDTH.get(layer, 0)
    dx, dy = max(0, least - box.width()), max(0, least - box.height())
    box = box.enlarged(_half_up(dx), _half_up(dy))
    area = MIN_AREA.get(layer, 0)
    if box.width() * box.height() < area:
        if box.width() >= box.height():
            box = box.enlarged(_half_up(math.ceil(area / box.height()) - box.width()), 0)
        else:
            box = box.enlarged(0, _half_up(math.ceil(area / box.width()) - box.height()))
    return box


def _half_up(length):
    """Half of length, rounded up to the grid, so that growing both sides by it covers length."""
    return -(-max(0, length) // (2 * GRID)) * GRID


# ----------------------------------------------------------------------------------------------------- cuts


def _row(start, stop, size, space):
    """Positions of as many cuts as fit in [start, stop], centred on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // (2 * GRID) * GRID
    return [first + i * (size + space) for i in range(count)]


def _cut_boxes(cut, box):
    """Cuts that fill box at the rule's enclosure: every_side on all sides and two_sides along the axis
    that takes more cuts (x first on a tie when box is wider than tall)."""
    rule = CUTS[cut]
    choices = []
    for wide_x in (box.width() >= box.height(), box.width() < box.height()):
        ex, ey = (rule.two_sides, rule.every_side) if wide_x else (rule.every_side, rule.two_sides)
        xs = _row(box.left + ex, box.right - ex, rule.size, rule.space)
        ys = _row(box.bottom + ey, box.top - ey, rule.size, rule.space)
        choices.append([kdb.Box(x, y, x + rule.size, y + rule.size) for x in xs for y in ys])
    return max(choices, key=len)


@dataclasses.dataclass
class CutArray:
    """Cuts of one kind in box; cuts are kdb.DBox in um."""

    cut: str
    box: kdb.DBox
    cuts: list


def contacts(cell, cut, box, plates=True):
    """Fill box (kdb.DBox, um) with as many cuts of kind cut as fit at the rule's size, spacing and enclosure.

    cut is one of licon_diff, licon_tap, licon_poly, mcon, via, via2, via3 (see CUTS for the rules). With plates,
    the two conductors that the cut joins are drawn over box (widened to their minimum width and area if
    needed), and licon_poly gets its npc; diff and tap get no implant here (tap() and mos() draw those).
    Raises ValueError when not one cut fits.
    """
    if cut not in CUTS:
        raise ValueError(f"cut={cut!r} is not one of {', '.join(CUTS)}")
    area = _box_nm(box, "box")
    cuts = _cut_boxes(cut, area)
    if not cuts:
        raise ValueError(f"box={box} um is too small for one {cut} cut at its enclosure")
    pen, rule = _Pen(cell), CUTS[cut]
    for one in cuts:
        pen.box(rule.layer, one)
    if plates:
        for layer in (rule.bottom, rule.top):
            pen.box(layer, _legal(layer, area))
        if cut == "licon_poly":
            pen.box("npc", _legal("npc", _grown(_bbox(cuts), NPC_ENCLOSURE)))
    return CutArray(cut, _um(area), [_um(one) for one in cuts])


def _bbox(boxes):
    total = kdb.Box()
    for one in boxes:
        total += one
    return total


@dataclasses.dataclass
class ViaStack:
    """Metal boxes drawn (kdb.DBox, um, by layer name) and the number of cuts at each level."""

    box: kdb.DBox
    metals: dict
    cuts: dict

    @property
    def pins(self):
        return dict(self.metals)


def via_stack(cell, box, bottom="met1", top="met4"):
    """A stack of cut arrays from bottom to top (li1, met1 .. met4) in box (kdb.DBox, um).

    Every metal from bottom to top is drawn over box, widened to its minimum width and area; each level's cuts
    fill box at that level's enclosure. Raises ValueError if box holds no cut at some level.
    """
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"bottom={bottom!r}, top={top!r} must be two of {', '.join(METALS)}, bottom below top")
    area = _box_nm(box, "box")
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pen, metals, counts = _Pen(cell), {}, {}
    for lower, upper in zip(levels, levels[1:]):
        cut = VIA_BETWEEN[(lower, upper)]
        cuts = _cut_boxes(cut, area)
        if not cuts:
            raise ValueError(f"box={box} um is too small for one {cut} cut at its enclosure")
        for one in cuts:
            pen.box(CUTS[cut].layer, one)
        counts[cut] = len(cuts)
    for metal in levels:
        metals[metal] = _um(pen.box(metal, _legal(metal, area)))
    return ViaStack(_um(area), metals, counts)


# ----------------------------------------------------------------------------------------------------- MOS


@dataclasses.dataclass
class Mos:
    """A drawn transistor. w and l are per finger, in um; pins g, s, d are met1 boxes (all sources strapped
    together, all drains together); gates are the nf channel boxes (diff and poly), dummy_gates those of the
    dummies; bbox holds every shape drawn, wells and implants too."""

    kind: str
    model: str
    w: float
    l: float
    nf: int
    dummies: int
    pins: dict
    gates: list
    dummy_gates: list
    diff: kdb.DBox
    bbox: kdb.DBox

    def card(self, name, d, g, s, b, m=1):
        """The schematic line for this device; W is the total width (nf fingers of w), as BSIM4 takes it."""
        return f"{name} {d} {g} {s} {b} {self.model} L={self.l:g} W={self.w * self.nf:g} nf={self.nf} m={m}"


def _finger(kind, w, l):
    """(model, w, l in nm) of one finger of kind; a ValueError names the argument that the kit refuses."""
    if kind not in MOS_KINDS:
        raise ValueError(f"kind={kind!r} is not one of {', '.join(MOS_KINDS)}")
    model, w_min, l_min = MOS_KINDS[kind]
    width, length = _nm(w, "w", positive=True), _nm(l, "l", positive=True)
    if width < w_min:
        raise ValueError(f"w={w} um is below {model}'s minimum of {w_min / 1000:g} um")
    if length < l_min:
        raise ValueError(f"l={l} um is below {model}'s minimum of {l_min / 1000:g} um")
    return model, width, length


@dataclasses.dataclass(frozen=True)
class _Grid:
    """Where a fingered diffusion's columns, gates and straps go, in nm."""

    centres: list
    gate_left: list
    diff: kdb.Box
    licon_ys: list
    li_bottom: int
    li_top: int
    mcon_ys: list
    m1_bottom: int
    m1_top: int
    drain_bottom: int
    drain_top: int
    source_bottom: int
    source_top: int
    bar_cut: int


def _columns(w, width, length, fingers, x0, y0):
    """The grid of fingers gates of width by length nm on one diffusion from (x0, y0) nm; w names the width
    in um for the error a finger too narrow for a licon gives."""
    rule, mrule = CUTS["licon_diff"], CUTS["mcon"]
    column = CONTACT_TO_GATE + rule.size + CONTACT_TO_GATE  # 0.28: licon.11 on both sides of a licon
    pitch = length + column
    outer = DIFF_ENCLOSURE_END + rule.size // 2  # diff edge to the centre of an outer column
    centres = [x0 + outer + j * pitch for j in range(fingers + 1)]
    gate_left = [x0 + DIFF_ENCLOSURE_END + rule.size + CONTACT_TO_GATE + i * pitch for i in range(fingers)]
    diff = kdb.Box(x0, y0, centres[-1] + outer, y0 + width)

    # Source/drain columns: licon 0.04 inside the diff ends (licon.5a; the gates give licon.5c), li1 0.085
    # beyond the cuts (li.5, and li.6 area for one cut), mcon within li1, met1 0.06 beyond (m1.5).
    licon_ys = _row(y0 + rule.every_side, diff.top - rule.every_side, rule.size, rule.space)
    if not licon_ys:
        raise ValueError(f"w={w} um holds no licon")
    li_bottom, li_top = licon_ys[0] - 85, licon_ys[-1] + rule.size + 85
    mcon_ys = _row(li_bottom, li_top, mrule.size, mrule.space)
    m1_bottom, m1_top = mcon_ys[0] - mrule.two_sides, mcon_ys[-1] + mrule.size + mrule.two_sides

    drain_bottom = m1_top + MET1_SPACE  # m1.2 from the source columns' met1
    drain_top = drain_bottom + STRAP
    source_top = m1_bottom - MET1_SPACE
    bar_cut = max(diff.top + POLY_CONTACT_TO_DIFF, drain_top + MET1_SPACE + mrule.every_side)
    return _Grid(centres, gate_left, diff, licon_ys, li_bottom, li_top, mcon_ys, m1_bottom, m1_top, drain_bottom,
                 drain_top, source_top - STRAP, source_top, bar_cut)


def _implants(pen, kind, diff, well):
    """The implant round a diffusion, the nwell of a pfet (with well) and lvtn of an lvt kind."""
    implant = "psdm" if kind.startswith("p") else "nsdm"
    pen.box(implant, _legal(implant, _grown(diff, IMPLANT_ENCLOSURE)))
    if kind.startswith("p") and well:
        pen.box("nwell", _legal("nwell", _grown(diff, WELL_ENCLOSURE)))
    if kind.endswith("_lvt"):
        pen.box("lvtn", _legal("lvtn", _grown(diff, LVTN_ENCLOSURE)))


def mos(cell, kind, w, l, nf=1, dummies=0, x=0.0, y=0.0, well=True):
    """Draw a fingered transistor with its diffusion's lower left corner at (x, y) um.

    kind: nfet, pfet, nfet_lvt, pfet_lvt (sky130_fd_pr__{n,p}fet_01v8[_lvt]); w: width of one finger, l: gate
    length (um, on the 5 nm grid, at least the kit's minimum); nf fingers share the diffusion, with source and
    drain columns alternating from a source at the left. Gates run vertically; their poly is strapped above the
    diffusion by a poly bar with licon (and npc) to li1 and met1, pin g. Sources are strapped in met1 below the
    diffusion (pin s), drains in met1 above it, between the diffusion and the gate bar (pin d).

    dummies: that many dummy gates at each end, on the same diffusion and pitch. Each end's dummy gates and
    dummy diffusion columns are strapped in li1 (a poly bar below the diffusion) to that end's outer column,
    so every terminal of a dummy is on one net and LVS drops it. With an even nf both ends are sources, so
    tying the source to the bulk rail ties the dummies there too; with an odd nf the right end is a drain.

    pfets get an nwell 0.18 um round the diffusion (well=False leaves it to the caller), lvt kinds lvtn
    0.18 um round it; pfet_01v8 has no hvtp (hvtp makes the hvt flavour). Bulk contacts are not drawn:
    place a tap() or guard_ring() within 15 um (LU.2, LU.3).
    """
    model, width, length = _finger(kind, w, l)
    nf = _count(nf, "nf", 1)
    if nf > MOS_MAX_NF:
        raise ValueError(f"nf={nf} is above {MOS_MAX_NF}")
    dummies = _count(dummies, "dummies", 0)
    x0, y0 = _nm(x, "x"), _nm(y, "y")
    pen, rule, mrule = _Pen(cell), CUTS["licon_diff"], CUTS["mcon"]

    fingers = nf + 2 * dummies
    grid = _columns(w, width, length, fingers, x0, y0)
    diff, centres, gate_left = grid.diff, grid.centres, grid.gate_left
    y1 = diff.top

    first, last = dummies, dummies + nf  # the active columns
    role = {j: "sd"[(j - first) % 2] for j in range(first, last + 1)}
    sources = [j for j in role if role[j] == "s"]
    drains = [j for j in role if role[j] == "d"]

    pen.box("diff", diff)
    for j, centre in enumerate(centres):
        left = centre - rule.size // 2
        for cut_y in grid.licon_ys:
            pen.box("licon", kdb.Box(left, cut_y, left + rule.size, cut_y + rule.size))
        if first <= j <= last:
            pen.box("li1", kdb.Box(left, grid.li_bottom, left + rule.size, grid.li_top))
            for cut_y in grid.mcon_ys:
                pen.box("mcon", kdb.Box(left, cut_y, left + mrule.size, cut_y + mrule.size))
            reach = (grid.source_bottom, grid.m1_top) if role[j] == "s" else (grid.m1_bottom, grid.drain_top)
            pen.box("met1", kdb.Box(centre - 115, reach[0], centre + 115, reach[1]))

    pins = {
        "s": pen.box("met1", kdb.Box(centres[sources[0]] - 115, grid.source_bottom, centres[sources[-1]] + 115,
                                     grid.source_top)),
        "d": pen.box("met1", kdb.Box(centres[drains[0]] - 115, grid.drain_bottom, centres[drains[-1]] + 115,
                                     grid.drain_top)),
    }

    # Gates: active fingers run up to the gate bar, dummies end poly.8 past the diffusion.
    active = gate_left[first:first + nf]
    bar = kdb.Box(active[0] - POLY_BAR_OVERHANG, grid.bar_cut - 80, active[-1] + length + POLY_BAR_OVERHANG,
                  grid.bar_cut + rule.size + 80)  # licon.8a: 0.08 poly beyond the cuts, top and bottom
    gates, dummy_gates = [], []
    for i, left in enumerate(gate_left):
        dummy = not first <= i < last
        top = y1 + POLY_ENDCAP if dummy else bar.bottom
        pen.box("poly", kdb.Box(left, y0 - POLY_ENDCAP, left + length, top))
        (dummy_gates if dummy else gates).append(_um(kdb.Box(left, y0, left + length, y1)))
    pins["g"] = _poly_bar(pen, bar, grid.bar_cut, to_met1=True)

    # Dummy ends: a poly bar below the diffusion joins each end's dummy gates; li1 joins its contacts to the
    # dummy columns and the end's outer active column.
    ends = ((range(0, dummies), range(0, first + 1), first), (range(last, fingers), range(last, fingers + 1), last))
    for gate_ids, cols, end in ends if dummies else ():
        cut_top = y0 - POLY_CONTACT_TO_DIFF
        low_bar = kdb.Box(gate_left[gate_ids[0]] - POLY_BAR_OVERHANG, cut_top - rule.size - 80,
                          gate_left[gate_ids[-1]] + length + POLY_BAR_OVERHANG, cut_top + 80)
        pen.box("poly", kdb.Box(low_bar.left, low_bar.bottom, low_bar.right, y0 - POLY_ENDCAP))
        _poly_bar(pen, low_bar, cut_top - rule.size, to_met1=False)
        li_left, li_right = centres[cols[0]] - rule.size // 2, centres[cols[-1]] + rule.size // 2
        pen.box("li1", kdb.Box(li_left, cut_top - rule.size, li_right, cut_top))
        for j in cols:
            reach_top = grid.li_top if j == end else grid.licon_ys[-1] + rule.size + 85
            pen.box("li1", kdb.Box(centres[j] - rule.size // 2, cut_top - rule.size,
                                   centres[j] + rule.size // 2, reach_top))

    # Implants, well, threshold adjust.
    _implants(pen, kind, diff, well)

    return Mos(kind, model, width / 1000, length / 1000, nf, dummies, {k: _um(v) for k, v in pins.items()},
               gates, dummy_gates, _um(diff), _um(pen.bbox))


@dataclasses.dataclass
class MosRow:
    """A row of equal units drawn by mos_row(). w and l are per finger, in um; units holds each unit's name
    (None for a dummy unit). pins: g, the met1 over the gate bars (None when every unit is a dummy), and s, the
    source strap; drains: each unit's drain strap (met1), None for a dummy unit; unit_gates: each unit's channel
    boxes, a dummy unit's too; dummy_gates: every gate tied off, at the row's ends and in the dummy units; bbox
    holds every shape drawn."""

    kind: str
    model: str
    w: float
    l: float
    unit_nf: int
    units: list
    pins: dict
    drains: list
    unit_gates: list
    dummy_gates: list
    diff: kdb.DBox
    bbox: kdb.DBox


def mos_row(cell, kind, w, l, units, unit_nf=2, dummies=1, x=0.0, y=0.0, well=True):
    """Draw a row of equal units of unit_nf fingers (even) on one diffusion, its lower left corner at (x, y) um.

    The fingers are laid out as mos() lays out one device: gates vertical, columns alternating from a source at
    the left, the sources strapped below the diffusion (pin s), the active gates strapped above it by a poly bar
    with met1 over it (pin g). Neighbouring units share their outer source columns; each unit's drain columns get
    a strap of their own between the diffusion and the gate bar (drains[i], for the unit named units[i]).

    A unit named None is a dummy: its gates stop short of the gate bar and, like the dummy gates at each end
    of the row, are tied with its drain columns in li1 (through a poly bar below the diffusion) to the
    neighbouring source columns, so LVS drops them. A row of dummies alone has no gate bar and every terminal on
    the source. well works as for mos().
    """
    model, width, length = _finger(kind, w, l)
    unit_nf = _count(unit_nf, "unit_nf", 2)
    if unit_nf % 2:
        raise ValueError(f"unit_nf={unit_nf} must be even, so that every unit begins and ends with a source")
    if not isinstance(units, (list, tuple)) or not units or \
            any(u is not None and (not isinstance(u, str) or not u) for u in units):
        raise ValueError(f"units={units!r} must be a non-empty list of names, None for a dummy unit")
    nf = len(units) * unit_nf
    if nf > MOS_MAX_NF:
        raise ValueError(f"units={len(units)} of unit_nf={unit_nf} make {nf} fingers, above {MOS_MAX_NF}")
    dummies = _count(dummies, "dummies", 0)
    x0, y0 = _nm(x, "x"), _nm(y, "y")
    pen, rule, mrule = _Pen(cell), CUTS["licon_diff"], CUTS["mcon"]

    fingers = nf + 2 * dummies
    grid = _columns(w, width, length, fingers, x0, y0)
    diff, centres, gate_left = grid.diff, grid.centres, grid.gate_left
    y1 = diff.top

    # Which unit each gate and column belongs to
    first, last = dummies, dummies + nf
    owner = [(i - first) // unit_nf if first <= i < last else None for i in range(fingers)]
    active = [unit is not None and units[unit] is not None for unit in owner]
    sources = list(range(first, last + 1, 2))
    drains = {u: [first + u * unit_nf + k for k in range(1, unit_nf, 2)] for u, name in enumerate(units) if name}
    live = set(sources) | {j for columns in drains.values() for j in columns}

    # Columns: every source and every active unit's drains reach met1; the dummies' columns stop at li1
    pen.box("diff", diff)
    for j, centre in enumerate(centres):
        left = centre - rule.size // 2
        for cut_y in grid.licon_ys:
            pen.box("licon", kdb.Box(left, cut_y, left + rule.size, cut_y + rule.size))
        if j in live:
            pen.box("li1", kdb.Box(left, grid.li_bottom, left + rule.size, grid.li_top))
            for cut_y in grid.mcon_ys:
                pen.box("mcon", kdb.Box(left, cut_y, left + mrule.size, cut_y + mrule.size))
            reach = (grid.source_bottom, grid.m1_top) if j in sources else (grid.m1_bottom, grid.drain_top)
            pen.box("met1", kdb.Box(centre - 115, reach[0], centre + 115, reach[1]))
    pins = {"s": pen.box("met1", kdb.Box(centres[sources[0]] - 115, grid.source_bottom, centres[sources[-1]] + 115,
                                         grid.source_top))}
    straps = [pen.box("met1", kdb.Box(centres[drains[u][0]] - 115, grid.drain_bottom, centres[drains[u][-1]] + 115,
                                      grid.drain_top)) if u in drains else None for u in range(len(units))]

    # Gates in runs: an active run rises to its own gate bar, a dummy run drops to a tie below the diffusion
    runs, start = [], 0
    for i in range(1, fingers + 1):
        if i == fingers or active[i] != active[start]:
            runs.append((start, i - 1, active[start]))
            start = i
    unit_gates, dummy_gates, bars = [[] for _ in units], [], []
    for a, b, is_active in runs:
        if is_active:
            bar = kdb.Box(gate_left[a] - POLY_BAR_OVERHANG, grid.bar_cut - 80,
                          gate_left[b] + length + POLY_BAR_OVERHANG,
                          grid.bar_cut + rule.size + 80)
            bars.append(_poly_bar(pen, bar, grid.bar_cut, to_met1=True))
        else:
            cut_top = y0 - POLY_CONTACT_TO_DIFF
            low_bar = kdb.Box(gate_left[a] - POLY_BAR_OVERHANG, cut_top - rule.size - 80,
                              gate_left[b] + length + POLY_BAR_OVERHANG, cut_top + 80)
            pen.box("poly", kdb.Box(low_bar.left, low_bar.bottom, low_bar.right, y0 - POLY_ENDCAP))
            _poly_bar(pen, low_bar, cut_top - rule.size, to_met1=False)
            pen.box("li1", kdb.Box(centres[a] - rule.size // 2, cut_top - rule.size, centres[b + 1] + rule.size // 2,
                                   cut_top))
            for j in range(a, b + 2):
                pen.box("li1", kdb.Box(centres[j] - rule.size // 2, cut_top - rule.size, centres[j] + rule.size // 2,
                                       grid.li_top))
        for i in range(a, b + 1):
            top = grid.bar_cut - 80 if is_active else y1 + POLY_ENDCAP
            pen.box("poly", kdb.Box(gate_left[i], y0 - POLY_ENDCAP, gate_left[i] + length, top))
            gate = _um(kdb.Box(gate_left[i], y0, gate_left[i] + length, y1))
            if owner[i] is not None:
                unit_gates[owner[i]].append(gate)
            if not is_active:
                dummy_gates.append(gate)
    pins["g"] = pen.box("met1", kdb.Box(bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)) if bars else None

    _implants(pen, kind, diff, well)

    return MosRow(kind, model, width / 1000, length / 1000, unit_nf, list(units),
                  {k: v if v is None else _um(v) for k, v in pins.items()},
                  [s if s is None else _um(s) for s in straps], unit_gates, dummy_gates, _um(diff), _um(pen.bbox))


def _poly_bar(pen, bar, cut_y, to_met1):
    """A horizontal poly bar with a row of poly licons at cut_y, npc round them, li1 over them and, with
    to_met1, mcons up to a met1 bar, which is returned."""
    rule, mrule = CUTS["licon_poly"], CUTS["mcon"]
    pen.box("poly", bar)
    xs = _row(bar.left + rule.every_side, bar.right - rule.every_side, rule.size, rule.space)
    if not xs:
        raise ValueError("the gate is too short for a poly contact")
    cuts = [kdb.Box(cx, cut_y, cx + rule.size, cut_y + rule.size) for cx in xs]
    for one in cuts:
        pen.box("licon", one)
    row = _bbox(cuts)
    pen.box("npc", _legal("npc", _grown(row, NPC_ENCLOSURE)))
    li = _legal("li1", kdb.Box(row.left - 80, row.bottom, row.right + 80, row.top))  # li.5: 0.08 along the row
    pen.box("li1", li)
    if not to_met1:
        return None
    mxs = _row(li.left, li.right, mrule.size, mrule.space)
    for cx in mxs:
        pen.box("mcon", kdb.Box(cx, cut_y, cx + mrule.size, cut_y + mrule.size))
    met1 = kdb.Box(mxs[0] - mrule.two_sides, cut_y - mrule.every_side, mxs[-1] + mrule.size + mrule.two_sides,
                   cut_y + mrule.size + mrule.every_side)
    return pen.box("met1", _legal("met1", met1))


# ----------------------------------------------------------------------------------------------------- taps


@dataclasses.dataclass
class Tap:
    """A substrate (p) or well (n) tap: tap box, met1 pin box, and the bounding box of all drawn (um)."""

    kind: str
    box: kdb.DBox
    pin: kdb.DBox
    bbox: kdb.DBox

    @property
    def pins(self):
        return {"b": self.pin}


def tap(cell, kind, box):
    """A ptap (kind "p": tap + psdm) or ntap (kind "n": tap + nsdm inside an nwell 0.18 um round it) over
    box (kdb.DBox, um), contacted by licon to li1, mcon to met1; li1 and met1 cover box."""
    if kind not in ("p", "n"):
        raise ValueError(f"kind={kind!r} must be 'p' (ptap) or 'n' (ntap)")
    area = _box_nm(box, "box")
    licons, mcons = _cut_boxes("licon_tap", area), _cut_boxes("mcon", area)
    if not licons or not mcons:
        raise ValueError(f"box={box} um is too small for a contacted tap (at least 0.29 x 0.41 um)")
    pen = _Pen(cell)
    pen.box("tap", area)
    for one in licons:
        pen.box("licon", one)
    for one in mcons:
        pen.box("mcon", one)
    pen.box("li1", _legal("li1", area))
    pin = pen.box("met1", _legal("met1", area))
    implant = "psdm" if kind == "p" else "nsdm"
    pen.box(implant, _legal(implant, _grown(area, IMPLANT_ENCLOSURE)))
    if kind == "n":
        pen.box("nwell", _legal("nwell", _grown(area, WELL_ENCLOSURE)))
    return Tap(kind, _um(area), _um(pin), _um(pen.bbox))


@dataclasses.dataclass
class GuardRing:
    """A closed tap ring: outer and inner edges of the tap, the met1 pin (the ring's bottom side) and the
    bounding box of all drawn (um)."""

    kind: str
    outer: kdb.DBox
    inner: kdb.DBox
    pin: kdb.DBox
    bbox: kdb.DBox

    @property
    def pins(self):
        return {"b": self.pin}


def guard_ring(cell, kind, inner, width=0.29):
    """A closed ring of tap of the given width round inner (kdb.DBox, um): "p" (psdm, for nfets) or "n" (nsdm,
    and an nwell over the ring and all it holds, for pfets). li1 and met1 run over the whole ring, with licon and
    mcon rows along each side. Keep inner 0.27 um (difftap.3) from any diffusion it surrounds, and the
    implants apart: a device's bbox grown by 0.3 um will do."""
    if kind not in ("p", "n"):
        raise ValueError(f"kind={kind!r} must be 'p' (ring for nfets) or 'n' (ring in nwell for pfets)")
    hole = _box_nm(inner, "inner")
    band = _nm(width, "width", positive=True)
    least = MIN_WIDTH["psdm"] + 2 * IMPLANT_ENCLOSURE  # the implant's hole, 0.125 inside the tap: psd.1/nsd.1
    if min(hole.width(), hole.height()) < least:
        raise ValueError(f"inner={inner} um is under {least / 1000:g} um across: the implant's hole would be "
                         f"a space under 0.38 um")
    if band < 290:
        raise ValueError(f"width={width} um is below 0.29 um, a licon with its 0.06 um tap enclosure")
    outer = _grown(hole, band)
    ring = kdb.Region(outer) - kdb.Region(hole)
    pen = _Pen(cell)
    pen.region("tap", ring)
    pen.region("li1", ring)
    pen.region("met1", ring)
    # Each side's rows stop 0.14 um short of the corner squares, so that the cuts of two sides stay over 0.19 um
    # apart and Magic does not merge them into one bent contact.
    gap = 140
    sides = [kdb.Box(outer.left + band + gap, outer.bottom, outer.right - band - gap, outer.bottom + band),
             kdb.Box(outer.left + band + gap, outer.top - band, outer.right - band - gap, outer.top),
             kdb.Box(outer.left, outer.bottom + band + gap, outer.left + band, outer.top - band - gap),
             kdb.Box(outer.right - band, outer.bottom + band + gap, outer.right, outer.top - band - gap)]
    count = 0
    for side in sides:
        if side.width() <= 0 or side.height() <= 0:
            continue
        for cut in ("licon_tap", "mcon"):
            for one in _cut_boxes(cut, side):
                pen.box(CUTS[cut].layer, one)
                count += cut == "licon_tap"
    if not count:
        raise ValueError(f"inner={inner} um leaves no room for contacts on the ring")
    implant = kdb.Region(_grown(outer, IMPLANT_ENCLOSURE)) - kdb.Region(_grown(hole, -IMPLANT_ENCLOSURE))
    pen.region("psdm" if kind == "p" else "nsdm", implant)
    if kind == "n":
        pen.box("nwell", _grown(outer, WELL_ENCLOSURE))
    pin = kdb.Box(outer.left, outer.bottom, outer.right, outer.bottom + band)
    return GuardRing(kind, _um(outer), _um(hole), _um(pin), _um(pen.bbox))


# ----------------------------------------------------------------------------------------------------- MIM


@dataclasses.dataclass
class Mim:
    """A sky130_fd_pr__cap_mim_m3_1: capm box (w x l um), pins top (met4) and bot (met3), bbox. In the
    netlist the top plate comes first: XC top bot sky130_fd_pr__cap_mim_m3_1 W=w L=l."""

    w: float
    l: float
    capm: kdb.DBox
    pins: dict
    bbox: kdb.DBox

    def card(self, name, top, bot, m=1):
        return f"{name} {top} {bot} sky130_fd_pr__cap_mim_m3_1 W={self.w:g} L={self.l:g} m={m}"


def mim(cell, w, l, x=0.0, y=0.0):
    """A MIM capacitor whose capm (w wide, l high, um) has its lower left corner at (x, y).

    met3 bottom plate 0.14 um round capm (capm.3) with a 0.5 um strip on the left for the bot pin, via3 array
    0.14 um inside capm (capm.4), met4 top plate over capm.
    """
    width, length = _nm(w, "w", positive=True), _nm(l, "l", positive=True)
    for name, value in (("w", width), ("l", length)):
        if not MIM_MIN <= value <= MIM_MAX:
            raise ValueError(f"{name}={value / 1000:g} um is outside sky130_fd_pr__cap_mim_m3_1's "
                             f"{MIM_MIN / 1000:g} to {MIM_MAX / 1000:g} um")
    x0, y0 = _nm(x, "x"), _nm(y, "y")
    pen, rule = _Pen(cell), CUTS["via3"]
    capm = kdb.Box(x0, y0, x0 + width, y0 + length)
    plate = _grown(capm, CAPM_MET3_ENCLOSURE)
    bottom = kdb.Box(plate.left - MIM_BOTTOM_PIN, plate.bottom, plate.right, plate.top)
    pen.box("met3", bottom)
    pen.box("capm", capm)
    inside = _grown(capm, -CAPM_VIA3_ENCLOSURE)
    for cx in _row(inside.left, inside.right, rule.size, rule.space):
        for cy in _row(inside.bottom, inside.top, rule.size, rule.space):
            pen.box("via3", kdb.Box(cx, cy, cx + rule.size, cy + rule.size))
    top = pen.box("met4", capm)
    bot = kdb.Box(bottom.left, bottom.bottom, plate.left, bottom.top)
    return Mim(width / 1000, length / 1000, _um(capm), {"top": _um(top), "bot": _um(bot)}, _um(pen.bbox))


# ----------------------------------------------------------------------------------------------------- wires, labels


def wire(cell, layer, shape, width=None):
    """Draw a wire on layer: shape is a kdb.DBox, or a list of (x, y) um points joined by horizontal and vertical
    segments of the given width (ends extended by half the width, so corners are filled). The box or width must
    meet the layer's minimum width. Returns the bounding box drawn (kdb.DBox, um)."""
    least = MIN_WIDTH.get(layer, 0)
    pen = _Pen(cell)
    _layer(cell, layer)
    if isinstance(shape, kdb.DBox):
        box = _box_nm(shape, "shape")
        if min(box.width(), box.height()) < least:
            raise ValueError(f"shape={shape} um is narrower than {layer}'s {least / 1000:g} um")
        return _um(pen.box(layer, box))
    if width is None:
        raise ValueError("width is needed for a path")
    size = _nm(width, "width", positive=True)
    if size < least or size % (2 * GRID):
        raise ValueError(f"width={width} um must be at least {least / 1000:g} um and a multiple of 0.01 um")
    try:
        points = [kdb.Point(_nm(px, "shape"), _nm(py, "shape")) for px, py in shape]
    except (TypeError, ValueError) as error:
        raise ValueError(f"shape must be a kdb.DBox or a list of (x, y) um points on the grid: {error}") from None
    if len(points) < 2 or any(a.x != b.x and a.y != b.y for a, b in zip(points, points[1:])):
        raise ValueError("shape must have two points or more, joined horizontally or vertically")
    region = kdb.Region(kdb.Path(points, size, size // 2, size // 2).polygon())
    pen.region(layer, region.merged())
    return _um(pen.bbox)


def label(cell, layer, text, x, y, pin=None):
    """A net label: text at (x, y) um on the label purpose of metal layer (li1 67/5, met1 68/5 .. met4 71/5).
    With pin (kdb.DBox, um), a pin shape on the pin purpose (68/16 ..) too, which Magic reads as a port.
    The point, and the pin, must lie on that metal already drawn in cell: a label off its metal names nothing."""
    if layer not in METALS:
        raise ValueError(f"layer={layer!r} is not one of {', '.join(METALS)}")
    if not isinstance(text, str) or not text or any(c.isspace() for c in text):
        raise ValueError(f"text={text!r} must be a net name without spaces")
    px, py = _nm(x, "x"), _nm(y, "y")
    metal = kdb.Region(cell.begin_shapes_rec(_layer(cell, layer))).merged()
    # A 2 nm square round the point must lie inside the metal: a point on the edge is taken as off it.
    if kdb.Region(kdb.Box(px - 1, py - 1, px + 1, py + 1)).not_inside(metal).count():
        raise ValueError(f"label {text} at ({x}, {y}) um does not lie on {layer}")
    number = LAYERS[layer][0]
    if pin is not None:
        pin_box = _box_nm(pin, "pin")
        if kdb.Region(pin_box).not_inside(metal).count():
            raise ValueError(f"pin={pin} um of {text} is not wholly on {layer}")
        cell.shapes(cell.layout().layer(number, PIN_PURPOSE)).insert(pin_box)
    shape = cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(kdb.Text(text, px, py))
    return shape.dtext


# ----------------------------------------------------------------------------------------------------- grid


def off_grid(cell, grid=0.005):
    """Every shape of cell and its children with a vertex (or text origin) off the grid, as 'layer/dt: shape'."""
    layout, step = cell.layout(), round(grid / cell.layout().dbu)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                points = [trans * shape.text.position()]
            elif shape.polygon is not None:  # boxes, polygons and paths
                polygon = trans * shape.polygon
                points = [*polygon.each_point_hull()]
                for hole in range(polygon.holes()):
                    points += polygon.each_point_hole(hole)
            else:
                points = []
            if any(p.x % step or p.y % step for p in points):
                found.append(f"{info.layer}/{info.datatype}: {shape}")
            shapes.next()
    return found


def check_grid(cell, grid=0.005):
    """Raise ValueError naming the first shapes of cell that leave the grid."""
    found = off_grid(cell, grid)
    if found:
        raise ValueError(f"{len(found)} shapes of {cell.name} are off the {grid * 1000:g} nm grid: "
                         f"{'; '.join(found[:5])}")
