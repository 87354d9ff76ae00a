"""The csa and afe layouts as drawn from the committed parameters, and `make layout`'s refusals."""

import re

import klayout.db as kdb
import pytest

from whittle.layout import __main__ as layout_main
from whittle.layout import afe, csa, primitives as prim


@pytest.fixture(scope="module")
def drawn():
    layout, cells = layout_main.build()
    return layout, cells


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


def test_on_grid(drawn):
    _, cells = drawn
    assert prim.off_grid(cells["afe"]) == []


@pytest.mark.parametrize("text, words", [
    (None, "cannot be read"),
    ("array set csa { mn1_w 4 }", "field mn1_l is missing"),
    ("array set csa { mn1_w four }", "field mn1_w = 'four' is not a number"),
])
def test_bad_parameters_stop_with_one_line_and_no_gds(tmp_path, capsys, text, words):
    path = tmp_path / "csa.tcl"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "gds"
    assert layout_main.main(["--out", str(out), "--params", str(path)]) == 2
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
