"""Two rows of transistors joined through a channel of one met1 track per net.

The n row sits below the channel and the p row above it. Every terminal drops a via1 onto its own met1
(a source or drain column, or the gate bar) and runs a vertical met2 stub to its net's track, where a
second via1 lands. Stubs of one row all cross the channel side of that row, so within a row they take
distinct x; an n stub and a p stub may share an x when their spans do not meet. MIMs lie in a row above
the p row and drop to their tracks through vertical met3/met4 wires and via stacks, at x where no stub
stands. Taps are strips along the outer edge of each row, joined to their track by stubs too.

All numbers are um on the 5 nm grid; the rules are the primitives' (whittle.layout.primitives).
"""

from __future__ import annotations

import dataclasses

import klayout.db as kdb

from whittle import params

from . import primitives as prim

PAD_W, PAD_H = 0.26, 0.32  # via1 pad: 0.055 enclosure across, 0.085 along (via.4a, via.5a, m2.4, m2.5)
TRACK_H, TRACK_PITCH = 0.32, 0.50  # met1 track holds a via1 pad; 0.18 apart (m1.2 0.14)
DROP_W, DROP_H = 0.80, 0.34  # a MIM's via stack: via2 with 0.065 of met3 round it (m3.4); long enough for m3.6
DEVICE_GAP = 1.20  # between bounding boxes in a row; a gate bar may reach 0.6 into it
WELL_GAP = 3.40  # between the diffusions of two nwells: nwell.2a 1.27 plus each well's tap reach and 0.18
ROW_TO_TRACKS = 0.60  # from a row's pads to the nearest track
TAP_H = 0.42  # tap strip height: one licon_tap row (0.29 x 0.41 at least)
TAP_GAP = 0.45  # row bounding box to tap strip (difftap.3 0.27, m1.2 0.14 beyond the pads)
TAP_REACH = 0.8  # a tap strip runs this far past its row's ends, so its stub finds a free x


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


@dataclasses.dataclass
class Device:
    name: str
    kind: str  # nfet, pfet, nfet_lvt, pfet_lvt
    w: float  # total width
    l: float
    nf: int
    nets: dict  # d, g, s, b
    well: str = ""  # for pfets: the net of the nwell (its bulk); devices that share it share an nwell
    dummies: int = 0  # dummy gates at each end, tied by mos() to the end's outer column
    mirror: bool = False  # stubs try places from the right first, as the mirror image of a left twin
    drawn: prim.Mos = None


@dataclasses.dataclass
class Cap:
    name: str
    w: float
    l: float
    top: str
    bot: str
    drawn: prim.Mim = None


def read_devices(table, values, path):
    """Devices of a cell's table (name, kind, size key, fingers key or None, d, g, s, b) sized from its
    parameters; a missing field or a fraction of a finger raises params.ParamError."""
    found = []
    for name, kind, key, nf_key, d, g, s, b in table:
        w, l = params.need(values, path, f"{key}_w", f"{key}_l")
        nf = int(params.need(values, path, nf_key)[0]) if nf_key else 1
        if nf_key and nf != values[nf_key]:
            raise params.ParamError(f"{path}: field {nf_key} = {values[nf_key]} is not a whole number")
        well = b if kind.startswith("p") else ""
        found.append(Device(name, kind, w, l, nf, {"d": d, "g": g, "s": s, "b": b}, well))
    return found


class RouteError(ValueError):
    """The channel has no room for a stub or a drop."""


class _Stubs:
    """Vertical met2 spans taken so far: (net, x, half width, y0, y1). Spans of one net may overlap, which
    merges them; they may not stand apart by less than m2.2's 0.14."""

    def __init__(self):
        self.spans = []

    def free(self, net, x, half, y0, y1):
        y0, y1 = min(y0, y1), max(y0, y1)
        for other, ox, ohalf, oy0, oy1 in self.spans:
            near = abs(ox - x) < half + ohalf + 0.14 - 1e-9 and y0 < oy1 + 0.14 and oy0 < y1 + 0.14
            merged = other == net and abs(ox - x) <= half + ohalf and y0 <= oy1 and oy0 <= y1
            if near and not merged:
                return False
        return True

    def take(self, net, x, half, y0, y1):
        self.spans.append((net, x, half, min(y0, y1), max(y0, y1)))


def _pad(cell, x, y):
    """via1 centred at (x, y), with met1 and met2 pads 0.26 wide and 0.32 high: one cut at its enclosure."""
    prim.contacts(cell, "via", kdb.DBox(x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2))


def _candidates(dev, pin):
    """(x, y of the via) where a stub may leave this terminal: over a source or drain column (the pad then
    grows into that column's own met1) or along the gate bar, whose pad grows upward into free space;
    last, points past the right end of the gate bar, reached by widening the bar in met1."""
    mos, box = dev.drawn, dev.drawn.pins[pin]
    pitch = mos.l + 0.28
    step = -0.05 if dev.mirror else 0.05
    if pin in ("s", "d"):
        first = box.left + 0.115
        count = round((box.width() - 0.23) / (2 * pitch)) + 1
        xs = [snap(first + k * 2 * pitch) for k in range(count)]
        y = snap(box.bottom + PAD_H / 2) if pin == "s" else snap(box.top - PAD_H / 2)
        return [(x, y, None) for x in (xs[::-1] if dev.mirror else xs)]
    y = snap(box.bottom + PAD_H / 2)
    inside = [snap(box.center().x + k * step) for k in range(0, 200)]
    inside += [snap(box.center().x - k * step) for k in range(1, 200)]
    inside = [x for x in inside if box.left + PAD_W / 2 - 0.015 <= x <= box.right - PAD_W / 2 + 0.015]
    outside = [snap(box.right + 0.1 + k * 0.05) for k in range(0, 10)]
    return [(x, y, None) for x in inside] + [(x, y, "extend") for x in outside]


def build(cell, n_row, p_groups, caps, order, ports, p_offset=0.0):
    """Draw the devices, taps, MIMs and channel into cell and return the track boxes {net: DBox}.

    n_row: Devices left to right below the channel (bulk vss, one ptap strip). p_groups: lists of pfets
    that share an nwell (Device.well is its net), left to right above the channel, each with its ntap strip.
    caps: Caps, left to right in the MIM row above the p row. order: the nets from the lowest track up.
    ports: nets to label on their track (met1), for the cell's pins. p_offset: x where the p row starts,
    so that its columns can be moved off the n row's. Raises RouteError where a terminal finds no free x.
    """
    track_y = {}
    nets = {net for dev in n_row + [d for group in p_groups for d in group] for net in dev.nets.values()}
    nets |= {net for cap in caps for net in (cap.top, cap.bot)} | set(ports)
    if missing := sorted(nets - set(order)):
        raise RouteError(f"no track for net {missing[0]}: order lists {', '.join(order)}")
    if len(set(order)) != len(order):
        raise RouteError("order names a net twice")
    # n row: diffusions' bottoms on y = 0
    x = 0.0
    for dev in n_row:
        dev.drawn = prim.mos(cell, dev.kind, snap(dev.w / dev.nf), dev.l, nf=dev.nf, dummies=dev.dummies, x=snap(x),
                             y=0.0)
        shift = snap(dev.drawn.diff.left - dev.drawn.bbox.left)
        x = dev.drawn.bbox.right + DEVICE_GAP + shift
    n_top = max(d.drawn.pins["g"].bottom + PAD_H for d in n_row)
    n_bottom = min(d.drawn.bbox.bottom for d in n_row)
    n_left = min(d.drawn.bbox.left for d in n_row)
    n_right = max(d.drawn.bbox.right for d in n_row)

    base = snap(n_top + ROW_TO_TRACKS + TRACK_H / 2)
    for i, net in enumerate(order):
        track_y[net] = snap(base + i * TRACK_PITCH)
    top_track = track_y[order[-1]]

    # p row: each device's s strap pad must clear the top track; diffusions' bottoms share one y
    p_devices = [dev for group in p_groups for dev in group]
    probe = kdb.Layout()
    probe.dbu = 0.001
    scratch = probe.create_cell("probe")
    below = max(prim.mos(scratch, d.kind, snap(d.w / d.nf), d.l, nf=d.nf, dummies=d.dummies,
                         well=False).bbox.bottom * -1 for d in p_devices)
    p_y = snap(top_track + TRACK_H / 2 + ROW_TO_TRACKS + below + 0.2)
    x = snap(p_offset)
    for group in p_groups:
        if len({dev.well for dev in group}) != 1:
            raise RouteError(f"the pfets {', '.join(d.name for d in group)} share an nwell but name different bulks")
        for dev in group:
            dev.drawn = prim.mos(cell, dev.kind, snap(dev.w / dev.nf), dev.l, nf=dev.nf, dummies=dev.dummies, x=snap(x),
                                 y=p_y, well=False)
            shift = snap(dev.drawn.diff.left - dev.drawn.bbox.left)
            x = dev.drawn.bbox.right + DEVICE_GAP + shift
        x = x - DEVICE_GAP + WELL_GAP
    taps = []  # (net, Tap, the side of the channel it is on)
    p_tops = []
    for group in p_groups:
        left = min(d.drawn.diff.left for d in group)
        right = max(d.drawn.diff.right for d in group)
        top = max(d.drawn.pins["g"].bottom + PAD_H for d in group)
        strip = kdb.DBox(snap(left - TAP_REACH), snap(top + TAP_GAP), snap(right + TAP_REACH), snap(top + TAP_GAP + TAP_H))
        tap = prim.tap(cell, "n", strip)
        taps.append((group[0].well, tap, "p"))
        well = kdb.DBox(snap(strip.left - 0.18), snap(p_y - 0.18), snap(strip.right + 0.18), snap(strip.top + 0.18))
        prim.wire(cell, "nwell", well)
        p_tops.append(tap.bbox.top)
    strip = kdb.DBox(snap(n_left - TAP_REACH), snap(n_bottom - TAP_GAP - TAP_H), snap(n_right + TAP_REACH), snap(n_bottom - TAP_GAP))
    taps.append(("vss", prim.tap(cell, "p", strip), "n"))

    stubs = _Stubs()
    lows = {}  # net -> [x of every via on its track]

    def land(net, cx, ty):
        """A via onto the track, unless a stub of the same net already lands within a cut's pitch: the two
        stubs overlap there (_Stubs merges only overlapping spans), and two cuts would merge (via.1a)."""
        if any(abs(x - cx) < 0.32 for x in lows.get(net, [])):
            return
        _pad(cell, cx, ty)
        lows.setdefault(net, []).append(cx)
    # stubs from every device terminal
    def route(dev, pin, side):
        net = dev.nets[pin]
        ty = track_y[net]
        for cx, cy, how in _candidates(dev, pin):
            y0, y1 = (cy - PAD_H / 2, ty + PAD_H / 2) if side == "n" else (ty - PAD_H / 2, cy + PAD_H / 2)
            if stubs.free(net, cx, PAD_W / 2, y0, y1):
                break
        else:
            raise RouteError(f"no free x for {dev.name}.{pin} ({net})")
        if how == "extend":
            bar = dev.drawn.pins["g"]
            prim.wire(cell, "met1", kdb.DBox(bar.right - 0.1, bar.bottom, snap(cx + PAD_W / 2), bar.top))
        stubs.take(net, cx, PAD_W / 2, y0, y1)
        _pad(cell, cx, cy)
        land(net, cx, ty)
        prim.wire(cell, "met2", kdb.DBox(snap(cx - PAD_W / 2), snap(min(y0, y1)), snap(cx + PAD_W / 2), snap(max(y0, y1))))

    # terminals with the fewest places to leave from go first
    todo = [(dev, pin, "n") for dev in n_row for pin in ("d", "s", "g")]
    todo += [(dev, pin, "p") for dev in p_devices for pin in ("d", "s", "g")]
    for dev, pin, side in sorted(todo, key=lambda job: len(_candidates(job[0], job[1]))):
        route(dev, pin, side)

    # taps: a stub from the strip to its track, at the first free x along the strip
    for net, tap, side in taps:
        ty = track_y[net]
        for k in range(2000):
            cx = snap(tap.pin.left + 0.2 + k * 0.05)
            if cx > tap.pin.right - 0.2:
                raise RouteError(f"no free x for the {net} tap")
            cy = snap(tap.pin.center().y)
            y0, y1 = (ty - PAD_H / 2, cy + PAD_H / 2) if side == "p" else (cy - PAD_H / 2, ty + PAD_H / 2)
            if stubs.free(net, cx, PAD_W / 2, y0, y1):
                break
        stubs.take(net, cx, PAD_W / 2, y0, y1)
        _pad(cell, cx, cy)
        land(net, cx, ty)
        prim.wire(cell, "met2", kdb.DBox(snap(cx - PAD_W / 2), snap(y0), snap(cx + PAD_W / 2), snap(y1)))

    # MIMs in a row above the p row, each dropping to its two tracks through a vertical wire (met3 from
    # the bottom plate's pin strip, met4 from the top plate) and a via stack at the track. Their x is the
    # first where both stacks are free of stubs, so no other wire runs under a plate.
    mim_y = snap(max(p_tops) + 1.0)
    cursor = 0.0
    for cap in caps:
        yt, yb = track_y[cap.top], track_y[cap.bot]
        for k in range(4000):
            x0 = snap(cursor + k * 0.05)
            bot_x = snap(x0 + 0.25)
            capm_left = snap(x0 + 0.5 + 0.14)
            top_x = snap(capm_left + cap.w - 0.25)
            # net None merges with nothing: the stack's cuts would meet a stub's
            if all(stubs.free(None, dx, DROP_W / 2, y - DROP_H / 2, y + DROP_H / 2) for dx, y in ((bot_x, yb), (top_x, yt))):
                break
        else:
            raise RouteError(f"no free x for the drops of {cap.name}")
        cap.drawn = prim.mim(cell, cap.w, cap.l, capm_left, snap(mim_y + 0.14))
        capm, strip = cap.drawn.capm, cap.drawn.pins["bot"]
        for net, dx, y, top_layer in ((cap.bot, bot_x, yb, "met3"), (cap.top, top_x, yt, "met4")):
            box = kdb.DBox(snap(dx - DROP_W / 2), snap(y - DROP_H / 2), snap(dx + DROP_W / 2), snap(y + DROP_H / 2))
            prim.via_stack(cell, box, "met1", top_layer)
            stubs.take(net, dx, DROP_W / 2, y - DROP_H / 2, y + DROP_H / 2)
            lows.setdefault(net, []).append(dx)
        prim.wire(cell, "met3", kdb.DBox(strip.left, snap(yb - DROP_H / 2), strip.right, snap(strip.top)))
        prim.wire(cell, "met4", kdb.DBox(snap(top_x - 0.25), snap(yt - DROP_H / 2), snap(top_x + 0.25), snap(capm.top)))
        # capm.2b_a 1.2 between plates, Magic's capm.11 1.34 from capm to unrelated met3
        cursor = capm.right + 0.14 + 1.6

    # tracks: from the leftmost to the rightmost via of the net, past the pads' 0.085 ends
    tracks = {}
    for net in order:
        xs = lows.get(net)
        if not xs:
            raise RouteError(f"net {net} has a track but nothing on it")
        y = track_y[net]
        box = kdb.DBox(snap(min(xs) - 0.3), snap(y - TRACK_H / 2), snap(max(xs) + 0.3), snap(y + TRACK_H / 2))
        prim.wire(cell, "met1", box)
        tracks[net] = box
    for net in ports:
        box = tracks[net]
        prim.label(cell, "met1", net, snap(box.left + 0.15), snap(box.center().y))
    return tracks


def place(layout, name, n_row, p_groups, caps, order, ports):
    """Cell name drawn by build() at the first offset of the p row, 0.05 um apart up to 3 um, where every
    terminal finds a place; returns (cell, tracks)."""
    failures = []
    for step in range(60):
        cell = layout.create_cell(name)
        try:
            return cell, build(cell, n_row, p_groups, caps, order, ports, p_offset=step * 0.05)
        except RouteError as error:
            failures.append(str(error))
            layout.delete_cell(cell.cell_index())
    raise RouteError(f"{name}: no p row offset up to 3 um routes; the first failure: {failures[0]}")
