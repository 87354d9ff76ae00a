"""Layout of trimdac, the 4-bit trim DAC, from the sizes in xschem/trimdac.tcl.

The current sources MU0..MU3 and the reference MUR are equal units of mu0_nf fingers in rows of one
diffusion, placed in common centroid (MU0 at the centre, every other group in pairs mirrored through it) between
a dummy row below and above, inside an ntap ring with short ntaps under each row. Each row's drains rise in
met2 to a band of met1 tracks above it that runs right to the verticals of unit0..unit3, MUR's drains join its
gate bar, the gate bars run left to itrim's vertical and the source straps into the ring. Below the ring each
bit is a slice, its cascode upside down right over its switch pair, so that the steer net, which an on switch
puts on outp or outn, is one short drop in met2; the pairs stand close together on the outp and outn rails, and
their gates drop to code tracks that run left to the inverters, a channel cell trimdac_inverters.
"""

from __future__ import annotations

import dataclasses
import itertools
import math

import klayout.db as kdb

from whittle import params

from . import channel
from . import primitives as prim
from .channel import PAD_H, PAD_W, TRACK_H, TRACK_PITCH, snap

PARAMS = "xschem/trimdac.tcl"
PORTS = ["vdd", "vss", "itrim", "code0", "code1", "code2", "code3", "outp", "outn"]
BITS = 4
DUMMY = "dummy"

# the unit groups: device, size key, drain net
GROUPS = [(f"MU{k}", f"mu{k}", f"unit{k}") for k in range(BITS)] + [("MUR", "mur", "itrim")]
CENTRE = "MU0"

# name, kind, size key, fingers key (None: one finger), d, g, s, b
STEER = [(f"MNI{k}", "nfet", "mninv", None, f"ncode{k}", f"code{k}", "vss", "vss") for k in range(BITS)]
STEER += [(f"MSP{k}", "nfet", "msw", None, f"steer{k}", f"code{k}", "outp", "vss") for k in range(BITS)]
STEER += [(f"MSN{k}", "nfet", "msw", None, f"steer{k}", f"ncode{k}", "outn", "vss") for k in range(BITS)]
STEER += [(f"MPI{k}", "pfet", "mpinv", None, f"ncode{k}", f"code{k}", "vdd", "vdd") for k in range(BITS)]
STEER += [(f"MC{k}", "pfet", f"mc{k}", f"mc{k}_nf", f"steer{k}", "vss", f"unit{k}", "vdd") for k in range(BITS)]

TRACK_GAP = 0.2  # gate bar or source strap to a track; m1.2 asks 0.14
VERTICAL_PITCH = 0.5  # met2 verticals 0.26 wide, m2.2 0.14 apart
RING_WIDTH = 0.29
RING_CLEARANCE = 0.3  # a row's bounding box to the ring (difftap.3 and the implants)
TAP_H, TAP_LENGTH, TAP_PITCH = 0.42, 1.0, 8.0  # ntaps under every row but the lowest, one licon_tap row high
TAP_BELOW = 0.6  # an ntap's top to its row's diffusion: licon.14 0.19 from the dummies' tie below it
WELL_SPACE = 1.4  # between the nwells of the ring, the cascodes and the inverters (nwell.2a 1.27)
WELL_MARGIN = 0.18  # nwell round a p diffusion or an ntap (diff/tap.8, diff/tap.10)
CASCODE_GAP = 0.4  # between the cascodes' diffusions in their shared nwell
PAIR_GAP = 0.27  # between switch diffusions, in a pair and from pair to pair (difftap.3)
MET1_SPACE = 0.14  # m1.2
STEER_GAP = 0.4  # the pairs' steer straps under the cascodes' gate line: at m1.2 they couple 0.1 fF more to vss
THIN = 0.14  # met2 between the periphery's pads and met1 of its rails (m1.1, m2.1): half the crossing capacitance
COLUMN = 0.115  # half a source or drain column's met1


@dataclasses.dataclass
class Units:
    """The unit (fingers of w x l um, nf of them) and how many units each group holds."""

    w: float
    l: float
    nf: int
    counts: dict


@dataclasses.dataclass
class Array:
    """The array as drawn: the arrangement (rows bottom first), its rows (prim.MosRow, same order), the dummy
    rows below and above it, the guard ring, and the bits' slices below it, left to right."""

    grid: list
    rows: list
    dummy_rows: list
    ring: prim.GuardRing
    slices: list


@dataclasses.dataclass
class Slice:
    """One bit below the ring: its cascode and its switches (prim.Mos, both drawn upside down; the switches by
    side, "p" for MSP and "n" for MSN) and the x of the steer wire that drops from the cascode's drain to theirs."""

    bit: int
    cascode: prim.Mos
    switches: dict
    x: float


def _whole(values, path, key):
    value = params.need(values, path, key)[0]
    if value != int(value):
        raise params.ParamError(f"{path}: field {key} = {value:g} is not a whole number")
    return int(value)


def units(path=PARAMS):
    """The unit and the groups' counts from the parameter file; a field that is missing, or that breaks the
    equal units or the centroid's pairs, raises params.ParamError naming it."""
    values = params.read(path, "trimdac")
    w0, l0 = params.need(values, path, "mu0_w", "mu0_l")
    nf0 = _whole(values, path, "mu0_nf")
    if nf0 % 2:
        raise params.ParamError(f"{path}: field mu0_nf = {nf0} must be even, so that units share their sources")
    counts = {}
    for name, key, _ in GROUPS:
        w, l = params.need(values, path, f"{key}_w", f"{key}_l")
        nf = _whole(values, path, f"{key}_nf")
        if nf % nf0:
            raise params.ParamError(f"{path}: field {key}_nf = {nf} is not a whole number of units of "
                                    f"mu0_nf = {nf0}")
        if not math.isclose(w / nf, w0 / nf0, rel_tol=1e-9):
            raise params.ParamError(f"{path}: field {key}_w = {w:g} gives fingers of {w / nf:g} um, "
                                    f"not the unit's {w0 / nf0:g}")
        if not math.isclose(l, l0, rel_tol=1e-9):
            raise params.ParamError(f"{path}: field {key}_l = {l:g} is not the unit's mu0_l = {l0:g}")
        counts[name] = nf // nf0
        if name != CENTRE and counts[name] % 2:
            raise params.ParamError(f"{path}: field {key}_nf = {nf} holds {counts[name]} units; {name} needs an "
                                    f"even count, in pairs mirrored through the centre")
    return Units(snap(w0 / nf0), l0, nf0, counts)


def steer_devices(path=PARAMS):
    """The cascodes, switches and inverters sized from the parameter file."""
    return channel.read_devices(STEER, params.read(path, "trimdac"), path)


def grid(count, unit_width, row_pitch):
    """(rows, columns), both odd, with a place for every unit: of those, the one whose longer side, with a
    dummy row above and below, is shortest, and of equals the one with fewer places left over."""
    best = None
    for rows in range(1, count + 1, 2):
        columns = math.ceil(count / rows)
        columns += 1 - columns % 2
        key = (round(max(columns * unit_width, (rows + 2) * row_pitch), 6), rows * columns, rows)
        best = min(best or key, key)
    return best[2], best[1] // best[2]


def arrangement(counts, rows, columns):
    """The groups' places on a rows x columns grid: a list of rows, bottom first, of group names.

    The group with an odd count (one at most) takes the centre, every other unit has its mirror image through
    the centre in the same group, and places left over are DUMMY pairs. The pairs are dealt evenly along the
    half of the grid before the centre, then two places of different groups swap wherever that lowers the sum
    of 1/d^2 over every two units of one group (d in places), so each group spreads and the groups interleave.
    """
    if rows % 2 == 0 or columns % 2 == 0:
        raise ValueError(f"the grid is {rows} x {columns}; both must be odd to have a centre")
    places, total = rows * columns, sum(counts.values())
    if total > places:
        raise ValueError(f"{total} units do not fit a {rows} x {columns} grid")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{', '.join(odd)} hold odd counts; only one group can take the centre")
    middle = odd[0] if odd else DUMMY
    pairs = {name: count // 2 for name, count in counts.items() if count // 2}
    if places - total > 1:
        pairs[DUMMY] = (places - total) // 2
    half = places // 2
    slots = [divmod(p, columns) for p in range(half)]
    centre = (rows // 2, columns // 2)

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def energy(owners):
        spots = {middle: [centre]}
        for slot, name in zip(slots, owners):
            spots.setdefault(name, []).extend((slot, mirror(slot)))
        return sum(1 / math.dist(a, b) ** 2 for group in spots.values() for a, b in itertools.combinations(group, 2))

    owners = [name for _, _, name in sorted(((i + 0.5) * half / count, order, name)
                                            for order, (name, count) in enumerate(pairs.items())
                                            for i in range(count))]
    lowest, swapped = energy(owners), True
    while swapped:
        swapped = False
        for i, j in itertools.combinations(range(half), 2):
            if owners[i] == owners[j]:
                continue
            owners[i], owners[j] = owners[j], owners[i]
            value = energy(owners)
            if value < lowest - 1e-12:
                lowest, swapped = value, True
            else:
                owners[i], owners[j] = owners[j], owners[i]

    found = [[None] * columns for _ in range(rows)]
    found[centre[0]][centre[1]] = middle
    for slot, name in zip(slots, owners):
        (r, c), (mr, mc) = slot, mirror(slot)
        found[r][c] = found[mr][mc] = name
    return found


def _pad(cell, x, y, width=PAD_W, height=PAD_H):
    prim.contacts(cell, "via", kdb.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2),
                                       snap(y + height / 2)))


def _vertical(cell, x, y0, y1, width=PAD_W):
    prim.wire(cell, "met2", kdb.DBox(snap(x - width / 2), snap(min(y0, y1)), snap(x + width / 2), snap(max(y0, y1))))


def slice_order(widths):
    """Bits left to right below the array: the widest cascodes at the two ends, so that the switch pairs under
    the narrow ones in the middle stay close together."""
    ends = ([], [])
    for index, bit in enumerate(sorted(range(len(widths)), key=lambda bit: (-widths[bit], bit))):
        ends[index % 2].append(bit)
    return ends[1] + ends[0][::-1]


def _probe(device):
    probe = kdb.Layout()
    probe.dbu = 0.001
    return prim.mos(probe.create_cell("probe"), device.kind, snap(device.w / device.nf), device.l, nf=device.nf,
                    well=False)


def _placed(cell, device, trans):
    """device drawn by prim.mos at the origin of a scratch cell and copied into cell through trans, which may
    mirror it; returns its prim.Mos with the boxes moved."""
    layout = cell.layout()
    scratch = layout.create_cell("trimdac_scratch")
    mos = prim.mos(scratch, device.kind, snap(device.w / device.nf), device.l, nf=device.nf, well=False)
    for index in layout.layer_indexes():
        cell.shapes(index).insert(scratch.shapes(index), trans.to_itype(layout.dbu))
    layout.delete_cell(scratch.cell_index())
    return dataclasses.replace(mos, pins={name: trans * box for name, box in mos.pins.items()},
                               gates=[trans * box for box in mos.gates],
                               dummy_gates=[trans * box for box in mos.dummy_gates],
                               diff=trans * mos.diff, bbox=trans * mos.bbox)


def _periphery(layout, cell, ring, unit_x, vdd_x, tops, path):
    """Draw the bits' slices under the ring and the inverters left of them; returns the Slices, left to right,
    and the met1 wires of the ports {net: DBox}.

    Each cascode lies upside down, its source strap up towards the unit tracks and its gate bar down on one
    vss line, and a met2 drop joins one of its drain columns to the steer strap of its switch pair right below.
    The pairs alternate MSP MSN and MSN MSP, so that neighbours face each other with outputs of one net, which
    reach two rails under them, outn's above outp's. The switch gates drop in met2 across the rails to the
    code tracks of the inverters' channel.
    """
    devices = {device.name: device for device in steer_devices(path)}
    cascodes = [devices[f"MC{k}"] for k in range(BITS)]
    probes = [_probe(device) for device in cascodes]
    switch = _probe(devices["MSP0"])
    order = slice_order([probe.diff.width() for probe in probes])

    # x: each pair under its cascode's drain column nearest the middle
    pitch = snap(2 * switch.diff.width() + 2 * PAIR_GAP)
    lefts, xs = {}, {}
    right = middle = None
    for index, bit in enumerate(order):
        drains = probes[bit].pins["d"]
        offset = drains.right - COLUMN if index < BITS / 2 else drains.left + COLUMN
        left = 0.0 if right is None else max(right + CASCODE_GAP, middle + pitch - offset)
        lefts[bit], xs[bit] = snap(left), snap(left + offset)
        right, middle = lefts[bit] + probes[bit].diff.width(), xs[bit]
    shift = snap(unit_x["unit0"] - PAD_W / 2 - RING_CLEARANCE - WELL_MARGIN - right)
    lefts = {bit: snap(x + shift) for bit, x in lefts.items()}
    xs = {bit: snap(x + shift) for bit, x in xs.items()}

    # y: unit tracks, ntap, cascodes on one gate line, switches
    unit_y = {f"unit{k}": snap(ring.outer.bottom - TRACK_GAP - TRACK_H / 2 - k * TRACK_PITCH) for k in range(BITS)}
    tap_top = snap(min(min(unit_y.values()) - TRACK_H / 2 - TRACK_GAP, ring.bbox.bottom - WELL_SPACE - WELL_MARGIN))
    tap_bottom = snap(tap_top - TAP_H)
    tap_y = snap((tap_bottom + tap_top) / 2)
    gate_y = snap(tap_bottom - TRACK_GAP - max(p.pins["g"].top - p.pins["s"].bottom for p in probes))
    origins = {bit: snap(gate_y + probes[bit].pins["g"].top) for bit in range(BITS)}
    switch_y = snap(gate_y - STEER_GAP - PAD_H - switch.diff.height() + switch.pins["s"].top)

    # cascodes upside down in one nwell
    placed = {bit: _placed(cell, cascodes[bit], kdb.DTrans(kdb.DTrans.M0, kdb.DVector(lefts[bit], origins[bit])))
              for bit in order}
    row = kdb.DBox()
    for mos in placed.values():
        row += mos.diff
    implant = prim.IMPLANT_ENCLOSURE / 1000
    prim.wire(cell, "psdm", row.enlarged(implant, implant))
    tap = prim.tap(cell, "n", kdb.DBox(row.left, tap_bottom, row.right, tap_top))
    prim.wire(cell, "nwell", kdb.DBox(snap(row.left - WELL_MARGIN), snap(row.bottom - WELL_MARGIN),
                                      snap(row.right + WELL_MARGIN), snap(tap_top + WELL_MARGIN)))

    # ntap to the vdd vertical
    prim.wire(cell, "met1", kdb.DBox(snap(tap.pin.right - 0.1), tap_bottom, snap(vdd_x + PAD_W / 2), tap_top))
    _pad(cell, vdd_x, tap_y)
    prim.contacts(cell, "via", kdb.DBox(snap(vdd_x - PAD_H / 2), ring.outer.bottom, snap(vdd_x + PAD_H / 2),
                                        ring.inner.bottom))
    _vertical(cell, vdd_x, tap_y - PAD_H / 2, ring.inner.bottom)

    # sources up to the unit tracks
    for bit, mos in placed.items():
        net = f"unit{bit}"
        strap = mos.pins["s"]
        x, y = snap(strap.right - COLUMN), unit_y[net]
        _pad(cell, x, snap(strap.top - PAD_H / 2))
        _vertical(cell, x, strap.top - PAD_H, y + PAD_H / 2)
        _pad(cell, x, y)
        prim.wire(cell, "met1", kdb.DBox(snap(x - PAD_W / 2), snap(y - TRACK_H / 2), snap(unit_x[net] + PAD_W / 2),
                                         snap(y + TRACK_H / 2)))
        _pad(cell, unit_x[net], y)
        _vertical(cell, unit_x[net], y - PAD_H / 2, tops[net] + PAD_H / 2)

    # gate bars on one vss line
    bars = [mos.pins["g"] for mos in placed.values()]
    vss_x = snap(min(bar.left for bar in bars) - 0.3 - PAD_W / 2)
    prim.wire(cell, "met1", kdb.DBox(snap(vss_x - PAD_W / 2), gate_y, max(bar.right for bar in bars),
                                     bars[0].top))
    _pad(cell, vss_x, snap(bars[0].top - PAD_H / 2))

    # switch pairs upside down, steer straps facing
    # A MOS is symmetric: the strap that mos() draws as s carries steer, the schematic's drain, and turned
    # upside down it lies on top, while the gate bar falls below, clear of the steer wire.
    slices, outputs = [], []
    for index, bit in enumerate(order):
        x = xs[bit]
        sides = ("p", "n") if index % 2 == 0 else ("n", "p")
        top = snap(switch_y + switch.diff.height())
        left = _placed(cell, devices[f"MS{sides[0].upper()}{bit}"],
                       kdb.DTrans(kdb.DTrans.R180, kdb.DVector(snap(x - PAIR_GAP / 2), top)))
        right = _placed(cell, devices[f"MS{sides[1].upper()}{bit}"],
                        kdb.DTrans(kdb.DTrans.M0, kdb.DVector(snap(x + PAIR_GAP / 2), top)))
        outputs += [("out" + sides[0], left, -1), ("out" + sides[1], right, 1)]
        slices.append(Slice(bit, placed[bit], dict(zip(sides, (left, right))), x))

        # steer
        drain = placed[bit].pins["d"]
        steer = left.pins["s"]
        bridge = prim.wire(cell, "met1", kdb.DBox(steer.left, steer.bottom, right.pins["s"].right,
                                                  snap(steer.bottom + PAD_H)))
        _pad(cell, x, snap(drain.bottom + PAD_H / 2))
        _pad(cell, x, snap(bridge.bottom + PAD_H / 2))
        _vertical(cell, x, bridge.bottom, drain.bottom + PAD_H, THIN)

    # outputs to the rails: facing ones share a link, and outp's links inside outn's rail cross it in met2
    groups = []
    for net, mos, side in outputs:
        if groups and groups[-1][0] == net:
            groups[-1][1].append(mos)
        else:
            groups.append((net, [mos], side))
    strap = outputs[0][1].pins["d"]
    rail_y = {"outn": snap(min(mos.pins["g"].top for _, mos, _ in outputs) - PAD_H - MET1_SPACE - THIN / 2)}
    rail_y["outp"] = snap(rail_y["outn"] - TRACK_PITCH)
    links = {}
    for net, members, side in groups:
        first, last = members[0], members[-1]
        if len(members) > 1:
            x = snap((first.pins["d"].center().x + last.pins["d"].center().x) / 2)
        elif side < 0:
            x = snap(first.pins["g"].left - MET1_SPACE - COLUMN)
        else:
            x = snap(first.pins["g"].right + MET1_SPACE + COLUMN)
        prim.wire(cell, "met1", kdb.DBox(min(first.pins["d"].left, snap(x - COLUMN)), strap.bottom,
                                         max(last.pins["d"].right, snap(x + COLUMN)), strap.top))
        links.setdefault(net, []).append(x)
    inside = min(links["outn"]), max(links["outn"])
    wires = {}
    for net, xs_net in links.items():
        y = rail_y[net]
        for x in xs_net:
            if net == "outn" or not inside[0] <= x <= inside[1]:
                prim.wire(cell, "met1", kdb.DBox(snap(x - COLUMN), snap(y - THIN / 2), snap(x + COLUMN), strap.top))
            else:
                _pad(cell, x, snap(strap.top - PAD_H / 2))
                _pad(cell, x, y)
                _vertical(cell, x, y - PAD_H / 2, strap.top - PAD_H, THIN)
        wires[net] = prim.wire(cell, "met1", kdb.DBox(snap(min(xs_net) - 0.15), snap(y - THIN / 2),
                                                      snap(max(xs_net) + 0.15), snap(y + THIN / 2)))

    # Draw one nsdm over the pairs: their own ones stand closer than nsd.1 allows.
    pairs = kdb.DBox()
    for piece in slices:
        for mos in piece.switches.values():
            pairs += mos.diff
    prim.wire(cell, "nsdm", pairs.enlarged(implant, implant))

    # inverters left of the slices
    # Order the code tracks so that the highest, next to outp's rail, serves the leftmost gate and runs least
    # along the rail.
    gates = {}
    for piece in slices:
        for side, mos in piece.switches.items():
            gates[f"code{piece.bit}" if side == "p" else f"ncode{piece.bit}"] = (snap(mos.pins["g"].center().x), mos)
    band = ["vss", *sorted(gates, key=lambda net: -gates[net][0]), "vdd"]
    inverters, inverter_tracks = channel.place(layout, "trimdac_inverters",
                                               [devices[f"MNI{k}"] for k in range(BITS)],
                                               [[devices[f"MPI{k}"] for k in range(BITS)]], [], band, [])
    box = inverters.dbbox()
    reach = min(row.left - WELL_MARGIN, vss_x - PAD_W / 2, pairs.left - implant)
    dx = snap(reach - WELL_SPACE - box.right)
    dy = snap(rail_y["outp"] - TRACK_PITCH - inverter_tracks["vdd"].center().y)
    cell.insert(kdb.DCellInstArray(inverters.cell_index(), kdb.DTrans(kdb.DVector(dx, dy))))
    tracks = {net: track.moved(dx, dy) for net, track in inverter_tracks.items()}

    # gates down to the code tracks, and the vss line to its track
    ends = {}
    for net, (x, mos) in gates.items():
        bar, y = mos.pins["g"], tracks[net].center().y
        _pad(cell, x, snap(bar.top - PAD_H / 2))
        _pad(cell, x, y)
        _vertical(cell, x, y - PAD_H / 2, bar.top - PAD_H, THIN)
        ends[net] = x
    _pad(cell, vss_x, tracks["vss"].center().y)
    _vertical(cell, vss_x, tracks["vss"].center().y - PAD_H / 2, bars[0].top - PAD_H, THIN)

    # ptap under the vss track
    vss = tracks["vss"]
    ptap = prim.tap(cell, "p", kdb.DBox(snap(pairs.left - 0.5), snap(vss.top - TAP_H), snap(pairs.right + 0.5),
                                        vss.top))
    ends["vss"] = max(vss_x, ptap.pin.right - PAD_W / 2)
    for net, x in ends.items():
        track = tracks[net]
        wires[net] = prim.wire(cell, "met1", kdb.DBox(snap(track.right - 0.1), track.bottom, snap(x + PAD_W / 2),
                                                      track.top))

    # the inverters' vdd up to the ntap
    track, x = tracks["vdd"], snap(box.right + dx + 0.4)
    prim.wire(cell, "met1", kdb.DBox(snap(track.right - 0.1), track.bottom, snap(x + PAD_W / 2), track.top))
    prim.wire(cell, "met1", kdb.DBox(snap(x - PAD_W / 2), tap_bottom, snap(tap.pin.left + 0.1), tap_top))
    _pad(cell, x, track.center().y)
    _pad(cell, x, tap_y)
    _vertical(cell, x, track.center().y - PAD_H / 2, tap_y + PAD_H / 2)
    return slices, wires


def draw(layout, path=PARAMS):
    """Draw cell trimdac, with its subcell trimdac_inverters, into layout; returns (cell, Array)."""
    unit = units(path)
    nets = {name: net for name, _, net in GROUPS}
    cell = layout.create_cell("trimdac")

    # a probe row of two units: the unit's pitch and the gate bar's height above the diffusion
    probe = kdb.Layout()
    probe.dbu = 0.001
    sample = prim.mos_row(probe.create_cell("probe"), "pfet", unit.w, unit.l, ["a", "b"], unit.nf, well=False)
    bar_top = sample.pins["g"].top
    unit_width = sample.unit_gates[1][0].left - sample.unit_gates[0][0].left

    def pitch(tracks):
        return snap(bar_top + 2 * TRACK_GAP + (tracks - 1) * TRACK_PITCH + TRACK_H + TAP_H + TAP_BELOW)

    rows, columns = grid(sum(unit.counts.values()), unit_width, pitch(BITS))
    places = arrangement(unit.counts, rows, columns)
    bands = [sorted({nets[name] for name in row if name != DUMMY} - {"itrim"}) for row in places]
    row_pitch = pitch(max(1, *(len(band) for band in bands)))

    # rows: a dummy row below and above the array, all at one pitch
    drawn = []
    for index in range(rows + 2):
        names = [None] * columns if index in (0, rows + 1) else \
            [None if name == DUMMY else nets[name] for name in places[index - 1]]
        drawn.append(prim.mos_row(cell, "pfet", unit.w, unit.l, names, unit.nf, x=0.0, y=snap(index * row_pitch),
                                  well=False))
    active = drawn[1:-1]
    diff = drawn[0].diff
    box = kdb.DBox()
    for row in drawn:
        box += row.bbox

    # x of the verticals: itrim over the rows' left ends, the units over their right ends, vdd beyond them
    itrim_x = snap(diff.left + 0.15)
    unit_x = {f"unit{k}": snap(diff.right - 0.15 + k * VERTICAL_PITCH) for k in range(BITS)}
    vdd_x = snap(diff.right - 0.15 + BITS * VERTICAL_PITCH)
    inner = kdb.DBox(snap(min(box.left - RING_CLEARANCE, itrim_x - PAD_W / 2 - RING_CLEARANCE)),
                     snap(box.bottom - RING_CLEARANCE),
                     snap(max(box.right + RING_CLEARANCE, unit_x[f"unit{BITS - 1}"] + PAD_W / 2 + RING_CLEARANCE)),
                     snap(box.top + RING_CLEARANCE))
    ring = prim.guard_ring(cell, "n", inner, RING_WIDTH)

    # sources: every strap into the ring's met1 at the left, and onto ntaps below its row. Magic wants every
    # p diffusion within 15 um of an ntap (LU.3), which the ring alone misses from three rows up. The taps are
    # short and apart: one strip the array's width made Magic's extraction split vdd into 15,000 resistors.
    middle = (diff.left + diff.right) / 2
    reach = int((diff.width() / 2 - TAP_LENGTH) // TAP_PITCH)
    for index, row in enumerate(drawn):
        strap = row.pins["s"]
        prim.wire(cell, "met1", kdb.DBox(ring.outer.left, strap.bottom, strap.right, strap.top))
        top = snap(row.diff.bottom - TAP_BELOW)
        for k in range(-reach, reach + 1) if index else ():
            left = snap(middle + k * TAP_PITCH - TAP_LENGTH / 2)
            prim.tap(cell, "n", kdb.DBox(left, snap(top - TAP_H), snap(left + TAP_LENGTH), top))
            prim.wire(cell, "met1", kdb.DBox(left, top, snap(left + TAP_LENGTH), strap.top))

    # drains: MUR's tied up to its gate bar, the others up in met2 to their track in the band above the row
    tops, first = {}, snap(bar_top + TRACK_GAP + TRACK_H / 2)
    for row, band in zip(active, bands):
        gate = row.pins["g"]
        track_y = {net: snap(row.diff.bottom + first + i * TRACK_PITCH) for i, net in enumerate(band)}
        lows = {}
        for net, strap in zip(row.units, row.drains):
            if strap is None:
                continue
            if net == "itrim":
                prim.wire(cell, "met1", kdb.DBox(strap.left, strap.bottom, strap.right, gate.top))
                continue
            x, y = snap(strap.left + 0.115), snap(strap.top - PAD_H / 2)
            _pad(cell, x, y)
            _pad(cell, x, track_y[net])
            _vertical(cell, x, y - PAD_H / 2, track_y[net] + PAD_H / 2)
            lows.setdefault(net, []).append(x)
        for net, y in track_y.items():
            prim.wire(cell, "met1", kdb.DBox(snap(min(lows[net]) - 0.3), snap(y - TRACK_H / 2),
                                             snap(unit_x[net] + PAD_W / 2), snap(y + TRACK_H / 2)))
            _pad(cell, unit_x[net], y)
            tops[net] = max(tops.get(net, y), y)

    # gate bars: left to the itrim vertical, which leaves the ring downward to the itrim port
    for row in active:
        gate = row.pins["g"]
        prim.wire(cell, "met1", kdb.DBox(snap(itrim_x - PAD_W / 2), gate.bottom, gate.right, gate.top))
        _pad(cell, itrim_x, snap(gate.center().y))
    port_y = snap(ring.bbox.bottom - WELL_SPACE / 2)
    _pad(cell, itrim_x, port_y, height=0.4)
    _vertical(cell, itrim_x, port_y, active[-1].pins["g"].center().y)
    prim.label(cell, "met1", "itrim", itrim_x, port_y)

    # slices and inverters below the ring
    slices, wires = _periphery(layout, cell, ring, unit_x, vdd_x, tops, path)

    # ports on met1 in this cell
    prim.label(cell, "met1", "vdd", snap(ring.outer.center().x), snap(ring.outer.bottom + RING_WIDTH / 2))
    prim.label(cell, "met1", "outp", snap(wires["outp"].left + 0.15), snap(wires["outp"].center().y))
    for net in ("outn", "vss", *(f"code{k}" for k in range(BITS))):
        prim.label(cell, "met1", net, snap(wires[net].right - 0.15), snap(wires[net].center().y))
    return cell, Array(places, active, [drawn[0], drawn[-1]], ring, slices)
