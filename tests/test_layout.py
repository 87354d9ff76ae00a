"""The csa, disc, trimdac and afe layouts as drawn from the committed parameters, and `make layout`'s refusals."""

import collections
import re

import klayout.db as kdb
import pytest

from whittle.layout import __main__ as layout_main
from whittle.layout import afe, csa, disc, primitives as prim, trimdac


@pytest.fixture(scope="module")
def drawn():
    layout, cells = layout_main.build()
    return layout, cells


@pytest.fixture(scope="module")
def disc_drawn():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell, _, found = disc.draw(layout)
    return layout, cell, {d.name: d for d in found}


def texts(cell, layer):
    """{text: point} of the labels drawn in this cell itself (not its children)."""
    index = cell.layout().layer(prim.LAYERS[layer][0], prim.LABEL_PURPOSE)
    return {shape.text_string: shape.dtext.position() for shape in cell.shapes(index).each() if shape.is_text()}


def metal_at(cell, layer, point):
    region = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*prim.LAYERS[layer]))).merged()
    probe = kdb.Region(kdb.Box(round(point.x * 1000) - 1, round(point.y * 1000) - 1, round(point.x * 1000) + 1, round(point.y * 1000) + 1))
    return [poly for poly in region.each() if not (probe & kdb.Region(poly)).is_empty()]


def test_afe_ports_are_labelled_on_metal(drawn):
    """DR-3: every port of afe is a label on metal in the top cell, csa_out among them."""
    _, cells = drawn
    found = texts(cells["afe"], "met1")
    assert sorted(found) == sorted(afe.PORTS)
    for name, point in found.items():
        assert metal_at(cells["afe"], "met1", point), f"{name} is not on met1"


def test_afe_joins_csa_out_to_disc_in_and_the_two_vss(drawn):
    _, cells = drawn
    [instance] = [i for i in cells["afe"].each_inst() if i.cell.name == "disc"]
    inside = texts(cells["disc"], "met1")
    found = texts(cells["afe"], "met1")
    for port, net in (("csa_out", "in"), ("vss", "vss")):
        [joined] = metal_at(cells["afe"], "met1", found[port])
        point = instance.dcplx_trans * inside[net]
        assert metal_at(cells["afe"], "met1", point) == [joined], f"{port} does not reach the disc's {net}"
    [hit] = metal_at(cells["afe"], "met1", found["hit"])
    [out] = metal_at(cells["afe"], "met1", found["csa_out"])
    assert hit != out


def test_csa_out_label_sits_on_the_out_track_not_another(drawn):
    layout, cells = drawn
    out = texts(cells["afe"], "met1")["csa_out"]
    vin = texts(cells["afe"], "met1")["in"]
    [a] = metal_at(cells["afe"], "met1", out)
    [b] = metal_at(cells["afe"], "met1", vin)
    assert a != b


def test_csa_draws_every_schematic_device(drawn):
    """As many gates as the parameters ask: fingers of the fingered devices, one for the rest."""
    _, cells = drawn
    devices, caps = csa.devices()
    gates = kdb.Region(cells["csa"].begin_shapes_rec(cells["csa"].layout().layer(*prim.LAYERS["poly"]))) & \
        kdb.Region(cells["csa"].begin_shapes_rec(cells["csa"].layout().layer(*prim.LAYERS["diff"])))
    assert gates.merged().count() == sum(d.nf for d in devices)
    capm = kdb.Region(cells["csa"].begin_shapes_rec(cells["csa"].layout().layer(*prim.LAYERS["capm"]))).merged()
    assert sorted(round(p.bbox().width() / 1000, 3) for p in capm.each()) == sorted(c.w for c in caps)


def test_cf_is_drawn_at_its_parameter(drawn):
    """The feedback cap's capm is cf_w x cf_l and touches the in and out tracks' drops: the sizing fault
    feedback_cap_doubled changes exactly this size."""
    _, cells = drawn
    _, caps = csa.devices()
    cf = next(c for c in caps if c.name == "CF")
    capm = kdb.Region(cells["csa"].begin_shapes_rec(cells["csa"].layout().layer(*prim.LAYERS["capm"]))).merged()
    sizes = [(p.bbox().width() / 1000, p.bbox().height() / 1000) for p in capm.each()]
    assert (cf.w, cf.l) in sizes


def test_disc_draws_every_schematic_device(disc_drawn):
    """As many gates as the schematic has fingers, and a dummy at each end of each half of the pair."""
    layout, cell, found = disc_drawn
    schematic = disc.devices()
    gates = (kdb.Region(cell.begin_shapes_rec(layout.layer(*prim.LAYERS["poly"]))) &
             kdb.Region(cell.begin_shapes_rec(layout.layer(*prim.LAYERS["diff"])))).merged()
    assert gates.count() == sum(d.nf for d in schematic) + 2 * disc.DUMMIES * len(disc.PAIR)
    halves = {name: of for name, of in disc.PAIR}
    for device in schematic:
        parts = [d for d in found.values() if halves.get(d.name, d.name) == device.name]
        assert sum(len(d.drawn.gates) for d in parts) == device.nf
        for part in parts:
            assert part.nets == device.nets
            for gate in part.drawn.gates:
                assert (round(gate.width(), 3), round(gate.height(), 3)) == (device.l, round(device.w / device.nf, 3))


def test_disc_ports_are_labelled_on_metal(disc_drawn):
    _, cell, _ = disc_drawn
    found = texts(cell, "met1")
    assert sorted(found) == sorted(disc.PORTS)
    for name, point in found.items():
        assert metal_at(cell, "met1", point), f"{name} is not on met1"


def test_input_pair_is_abba_at_one_pitch(disc_drawn):
    """MP1 halves at both ends, MP2 halves in the middle, the same number of fingers each, equally spaced."""
    _, _, found = disc_drawn
    halves = sorted((found[name] for name, _ in disc.PAIR), key=lambda d: d.drawn.diff.left)
    assert [d.name for d in halves] == ["MP1A", "MP2A", "MP2B", "MP1B"]
    assert [d.nets["g"] for d in halves] == ["in", "vth", "vth", "in"]
    mp1 = next(d for d in disc.devices() if d.name == "MP1")
    assert [len(d.drawn.gates) for d in halves] == [mp1.nf // 2] * 4
    lefts = [d.drawn.gates[0].left for d in halves]
    assert len({round(b - a, 3) for a, b in zip(lefts, lefts[1:])}) == 1
    assert len({d.drawn.gates[0].bottom for d in halves}) == 1


def test_input_pair_gates_leave_at_mirror_images(disc_drawn):
    """The in and vth stubs stand where the other half of each input stands, mirrored about the pair's centre."""
    layout, cell, found = disc_drawn
    met2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*prim.LAYERS["met2"]))).merged()
    halves = [found[name] for name, _ in disc.PAIR]
    centre = (halves[0].drawn.diff.left + halves[-1].drawn.diff.right) / 2

    def stub(half):
        bar = half.drawn.pins["g"]
        [wire] = met2.interacting(kdb.Region(kdb.DBox(bar.left, bar.bottom, bar.right, bar.top).to_itype(0.001)))
        return round(wire.bbox().center().x / 1000 - centre, 3)

    for left, right in ((halves[0], halves[3]), (halves[1], halves[2])):
        assert stub(left) == -stub(right)


def test_input_pair_has_dummy_gates_at_both_ends(disc_drawn):
    _, _, found = disc_drawn
    halves = sorted((found[name] for name, _ in disc.PAIR), key=lambda d: d.drawn.diff.left)
    for half in halves:
        active = [g.left for g in half.drawn.gates]
        dummies = [g.left for g in half.drawn.dummy_gates]
        assert len([x for x in dummies if x < min(active)]) == disc.DUMMIES
        assert len([x for x in dummies if x > max(active)]) == disc.DUMMIES
    row = [(g.left, "dummy") for d in halves for g in d.drawn.dummy_gates]
    row += [(g.left, "active") for d in halves for g in d.drawn.gates]
    row.sort()
    assert row[0][1] == row[-1][1] == "dummy"


def test_on_grid(drawn):
    _, cells = drawn
    assert prim.off_grid(cells["afe"]) == []


@pytest.mark.parametrize("option, text, words", [
    ("--params", None, "cannot be read"),
    ("--params", "array set csa { mn1_w 4 }", "field mn1_l is missing"),
    ("--params", "array set csa { mn1_w four }", "field mn1_w = 'four' is not a number"),
    ("--disc-params", None, "cannot be read"),
    ("--disc-params", "array set disc { mn6_w 0.42 }", "field mn6_l is missing"),
    ("--disc-params", "array set disc { mn6_w two }", "field mn6_w = 'two' is not a number"),
])
def test_bad_parameters_stop_with_one_line_and_no_gds(tmp_path, capsys, option, text, words):
    path = tmp_path / "sizes.tcl"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "gds"
    assert layout_main.main(["--out", str(out), option, str(path)]) == 2
    err = capsys.readouterr().err.strip().split("\n")
    assert len(err) == 1 and str(path) in err[0] and words in err[0]
    assert not out.exists() or not list(out.iterdir())


def test_fraction_of_a_finger_is_refused(tmp_path, capsys):
    text, count = re.subn(r"mn1_nf (\d+)", r"mn1_nf \1.5", open(csa.PARAMS).read())
    assert count == 1
    path = tmp_path / "csa.tcl"
    path.write_text(text)
    assert layout_main.main(["--out", str(tmp_path / "gds"), "--params", str(path)]) == 2
    assert re.search(r"mn1_nf = \d+\.5 is not a whole number", capsys.readouterr().err)


@pytest.mark.parametrize("fingers, words", [("mp1_nf 11", "mp1_nf = 11 must be even"),
                                            ("mp1_nf 12.5", "mp1_nf = 12.5 is not a whole number")])
def test_pair_fingers_must_split_in_two(tmp_path, capsys, fingers, words):
    text, count = re.subn(r"mp1_nf (\d+)", fingers, open(disc.PARAMS).read())
    assert count == 1
    path = tmp_path / "disc.tcl"
    path.write_text(text)
    out = tmp_path / "gds"
    assert layout_main.main(["--out", str(out), "--disc-params", str(path)]) == 2
    err = capsys.readouterr().err.strip().split("\n")
    assert len(err) == 1 and str(path) in err[0] and words in err[0]
    assert not out.exists() or not list(out.iterdir())


# ----------------------------------------------------------------------------------------------------- trimdac


def sized(tmp_path, **fields):
    """A copy of the committed trim DAC parameters with these fields replaced."""
    text = open(trimdac.PARAMS).read()
    for key, value in fields.items():
        text, count = re.subn(rf"\b{key} \S+", f"{key} {value}", text)
        assert count == 1, key
    path = tmp_path / "trimdac.tcl"
    path.write_text(text)
    return path


def draw_trimdac(path=trimdac.PARAMS):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell, array = trimdac.draw(layout, path)
    return layout, cell, array


def centroids(array):
    """{group: its units' mean position} and the array's centre, from the drawn gates (um)."""
    places = collections.defaultdict(list)
    for names, row in zip(array.grid, array.rows):
        for name, gates in zip(names, row.unit_gates):
            places[name].append(((gates[0].left + gates[-1].right) / 2, (gates[0].bottom + gates[0].top) / 2))
    every = [p for group in places.values() for p in group]
    centre = ((min(x for x, _ in every) + max(x for x, _ in every)) / 2,
              (min(y for _, y in every) + max(y for _, y in every)) / 2)
    means = {name: (sum(x for x, _ in group) / len(group), sum(y for _, y in group) / len(group))
             for name, group in places.items()}
    return means, centre


def assert_common_centroid(array, counts):
    found = collections.Counter(name for row in array.grid for name in row)
    spare = found.pop(trimdac.DUMMY, 0)
    assert dict(found) == counts
    assert spare == len(array.grid) * len(array.grid[0]) - sum(counts.values())
    assert len(array.grid) % 2 and len(array.grid[0]) % 2
    means, centre = centroids(array)
    for name, (x, y) in means.items():
        assert abs(x - centre[0]) <= 0.005 and abs(y - centre[1]) <= 0.005, f"{name} is off the centre"
    rows, columns = len(array.grid), len(array.grid[0])
    assert array.grid[rows // 2][columns // 2] == "MU0"


def test_trimdac_is_on_grid_with_its_ports_labelled_on_metal(drawn):
    _, cells = drawn
    cell = cells["trimdac"]
    assert prim.off_grid(cell) == []
    found = texts(cell, "met1")
    assert sorted(found) == sorted(trimdac.PORTS)
    for name, point in found.items():
        assert metal_at(cell, "met1", point), f"{name} is not on met1"
    assert len({str(metal_at(cell, "met1", point)[0]) for point in found.values()}) == len(found)


def test_trimdac_units_are_in_common_centroid_inside_the_ring():
    layout, cell, array = draw_trimdac()
    assert_common_centroid(array, trimdac.units().counts)
    inner = array.ring.inner
    for row in array.rows + array.dummy_rows:
        assert inner.contains(row.bbox.p1) and inner.contains(row.bbox.p2)
    unit = trimdac.units()
    for row in array.rows:
        for gates in row.unit_gates:
            assert len(gates) == unit.nf
            assert {(round(g.width(), 3), round(g.height(), 3)) for g in gates} == {(unit.l, unit.w)}


def test_trimdac_rows_keep_one_pitch_with_a_dummy_row_at_each_side():
    _, _, array = draw_trimdac()
    rows = [array.dummy_rows[0], *array.rows, array.dummy_rows[1]]
    bottoms = [row.diff.bottom for row in rows]
    assert len({round(b - a, 3) for a, b in zip(bottoms, bottoms[1:])}) == 1
    assert len({(row.diff.left, row.diff.right) for row in rows}) == 1
    for dummy in array.dummy_rows:
        assert dummy.pins["g"] is None and set(dummy.units) == {None}


@pytest.mark.parametrize("fields", [
    dict(mu3_w=24, mu3_nf=8),  # the planted fault: the MSB holds 4 units
    dict(mur_w=48, mur_nf=16),  # a reference of 8 units
    dict(mu0_w=8, mu0_l=3, mu0_nf=4, mu1_w=16, mu1_l=3, mu1_nf=8, mu2_w=32, mu2_l=3, mu2_nf=16,
         mu3_w=64, mu3_l=3, mu3_nf=32, mur_w=64, mur_l=3, mur_nf=32),  # four fingers of 3 um, 8 reference units
])
def test_trimdac_draws_other_sizes_in_common_centroid(tmp_path, fields):
    path = sized(tmp_path, **fields)
    layout, cell, array = draw_trimdac(path)
    assert prim.off_grid(cell) == []
    assert sorted(texts(cell, "met1")) == sorted(trimdac.PORTS)
    unit = trimdac.units(path)
    assert_common_centroid(array, unit.counts)
    for row in array.rows:
        assert all(len(gates) == unit.nf for gates in row.unit_gates)
        assert all(round(g.width(), 3) == unit.l for gates in row.unit_gates for g in gates)


def steer_metal(cell):
    """The met1 and met2 (kdb.Region, nm) of every net that joins a p source or drain to an n one and reaches no
    gate, as extracted from the drawn shapes of cell (flattened in place): in trimdac, the four steer nets."""
    layout = cell.layout()
    cell.flatten(True)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*prim.LAYERS[name]), name)
              for name in ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "nsdm", "psdm")}
    sd = layers["diff"] - layers["poly"]
    kinds = {"p": sd & layers["psdm"], "n": sd & layers["nsdm"]}
    for name, region in kinds.items():
        extractor.register(region, f"{name}sd")
    conductors = [*kinds.values(), *(layers[name] for name in ("poly", "licon", "li1", "mcon", "met1", "via", "met2"))]
    for region in conductors:
        extractor.connect(region)
    for region in (kinds["p"], kinds["n"], layers["poly"]):
        extractor.connect(region, layers["licon"])
    for lower, upper in (("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    found = []
    for net in extractor.netlist().top_circuit().each_net():
        def touches(region):
            return not extractor.shapes_of_net(net, region, True).is_empty()
        if touches(kinds["p"]) and touches(kinds["n"]) and not touches(layers["poly"]):
            found.append(extractor.shapes_of_net(net, layers["met1"], True)
                         + extractor.shapes_of_net(net, layers["met2"], True))
    return found


@pytest.mark.parametrize("fields", [
    {},
    dict(msw_w=1, mpinv_w=0.84),
    dict(mc0_nf=2, mc1_nf=4, mc2_nf=8, mc3_nf=16),  # cascode fingers of 0.5 um
    dict(mc2_w=3, mc3_w=12, msw_w=0.84, msw_l=0.5),  # cascode fingers of unequal width
])
def test_trimdac_slices_hold_each_cascode_over_its_switch_pair(tmp_path, fields):
    layout, cell, array = draw_trimdac(sized(tmp_path, **fields) if fields else trimdac.PARAMS)
    assert sorted(piece.bit for piece in array.slices) == list(range(trimdac.BITS))
    assert prim.off_grid(cell) == []
    for index, piece in enumerate(array.slices):
        left, right = sorted(piece.switches.values(), key=lambda mos: mos.diff.left)
        assert set(piece.switches) == {"p", "n"}
        assert left.diff.right < piece.x < right.diff.left
        assert left.diff.bottom == right.diff.bottom
        assert piece.cascode.pins["d"].left < piece.x < piece.cascode.pins["d"].right
        assert piece.cascode.bbox.bottom > max(left.bbox.top, right.bbox.top)
        assert piece.cascode.bbox.top < array.ring.bbox.bottom
        # neighbouring pairs face each other with outputs of one net
        if index:
            before = array.slices[index - 1].switches
            assert max(before, key=lambda side: before[side].diff.left) == \
                min(piece.switches, key=lambda side: piece.switches[side].diff.left)


def test_trimdac_steer_nets_drop_straight_down_their_slice():
    layout, cell, array = draw_trimdac()
    nets = [metal.bbox().to_dtype(layout.dbu) for metal in steer_metal(cell)]
    assert len(nets) == trimdac.BITS
    for piece in array.slices:
        [box] = [box for box in nets if box.left <= piece.x <= box.right]
        assert box.height() <= 3.5, f"steer{piece.bit} runs {box.height():.2f} um"
        assert piece.cascode.diff.left - 0.5 <= box.left and box.right <= piece.cascode.diff.right + 0.5


def test_trimdac_periphery_stays_within_the_ring_width_and_apart_from_its_well():
    layout, cell, array = draw_trimdac()
    box, ring = cell.dbbox(), array.ring.bbox
    assert (box.left, box.right) == (ring.left, ring.right)
    wells = kdb.Region(cell.begin_shapes_rec(layout.layer(*prim.LAYERS["nwell"]))).merged()
    assert wells.count() > 1
    assert wells.space_check(1270).is_empty()


@pytest.mark.parametrize("widths, order", [
    ([1.07, 1.85, 3.41, 6.53], [2, 0, 1, 3]),
    ([6.53, 3.41, 1.85, 1.07], [1, 3, 2, 0]),
    ([2.0, 2.0, 2.0, 2.0], [1, 3, 2, 0]),
    ([3.0, 1.0, 2.0], [2, 1, 0]),
])
def test_slice_order_puts_the_widest_cascodes_at_the_ends(widths, order):
    assert trimdac.slice_order(widths) == order


@pytest.mark.parametrize("counts, shape", [
    ({"MU0": 1, "MU1": 2, "MU2": 4, "MU3": 8, "MUR": 6}, (3, 7)),
    ({"MU0": 1, "MU1": 2, "MU2": 4, "MU3": 4, "MUR": 6}, (3, 7)),  # the planted fault, two dummy pairs
    ({"MU0": 1, "MU1": 2, "MU2": 4, "MU3": 8, "MUR": 8}, (3, 9)),
    ({"MU0": 1, "MU1": 2, "MU2": 4, "MU3": 8, "MUR": 8}, (5, 5)),
])
def test_arrangement_is_point_symmetric_and_interleaved(counts, shape):
    rows, columns = shape
    grid = trimdac.arrangement(counts, rows, columns)
    assert grid[rows // 2][columns // 2] == "MU0"
    found = collections.Counter(name for row in grid for name in row)
    assert found.pop(trimdac.DUMMY, 0) == rows * columns - sum(counts.values())
    assert dict(found) == counts
    for r in range(rows):
        for c in range(columns):
            assert grid[r][c] == grid[rows - 1 - r][columns - 1 - c]
    # interleaved: no two units of one group side by side or one above the other
    for lines in (grid, list(zip(*grid))):
        for line in lines:
            assert all(a != b for a, b in zip(line, line[1:]) if a != trimdac.DUMMY), line


@pytest.mark.parametrize("counts, rows, columns, words", [
    ({"MU0": 1, "MU3": 8}, 3, 4, "both must be odd"),
    ({"MU0": 1, "MU3": 8}, 2, 5, "both must be odd"),
    ({"MU0": 1, "MU1": 3}, 3, 3, "MU0, MU1 hold odd counts"),
    ({"MU0": 1, "MU3": 8, "MUR": 8}, 3, 5, "17 units do not fit"),
])
def test_arrangement_refuses_what_has_no_centroid(counts, rows, columns, words):
    with pytest.raises(ValueError, match=words):
        trimdac.arrangement(counts, rows, columns)


@pytest.mark.parametrize("count, width, pitch, shape", [
    (21, 4.56, 7.0, (3, 7)),
    (17, 4.56, 7.0, (3, 7)),
    (23, 13.12, 6.3, (5, 5)),
    (23, 4.56, 7.0, (3, 9)),
    (1, 4.56, 7.0, (1, 1)),
])
def test_grid_takes_odd_sides_and_the_shortest_longer_side(count, width, pitch, shape):
    assert trimdac.grid(count, width, pitch) == shape


@pytest.mark.parametrize("fields, words", [
    (dict(mur_w=30, mur_nf=10), "field mur_nf = 10 holds 5 units"),
    (dict(mu2_w=21, mu2_nf=7), "field mu2_nf = 7 is not a whole number of units"),
    (dict(mu1_w=13), "field mu1_w = 13 gives fingers of 3.25 um"),
    (dict(mu3_l=1), "field mu3_l = 1 is not the unit's"),
    (dict(mu0_w=9, mu0_nf=3), "field mu0_nf = 3 must be even"),
    (dict(mc2_nf=2.5), "field mc2_nf = 2.5 is not a whole number"),
    (dict(mur_nf="twelve"), "field mur_nf = 'twelve' is not a number"),
])
def test_trimdac_parameters_that_break_the_units_stop_with_one_line(tmp_path, capsys, fields, words):
    path = sized(tmp_path, **fields)
    out = tmp_path / "gds"
    assert layout_main.main(["--out", str(out), "--trimdac-params", str(path)]) == 2
    err = capsys.readouterr().err.strip().split("\n")
    assert len(err) == 1 and str(path) in err[0] and words in err[0], err
    assert not out.exists() or not list(out.iterdir())


def test_a_missing_trimdac_field_is_named(tmp_path, capsys):
    path = tmp_path / "trimdac.tcl"
    path.write_text(re.sub(r"\s*mu2_w \S+", "", open(trimdac.PARAMS).read(), count=1))
    assert layout_main.main(["--out", str(tmp_path / "gds"), "--trimdac-params", str(path)]) == 2
    err = capsys.readouterr().err.strip().split("\n")
    assert len(err) == 1 and str(path) in err[0] and "field mu2_w is missing" in err[0]
