"""The csa, disc and afe layouts as drawn from the committed parameters, and `make layout`'s refusals."""

import re

import klayout.db as kdb
import pytest

from whittle.layout import __main__ as layout_main
from whittle.layout import afe, csa, disc, primitives as prim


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
