"""Geometry checks of whittle.layout.primitives: drawn sizes, grid, enclosures, labels, refused input."""

import klayout.db as kdb
import pytest

from whittle.layout import primitives as prim


@pytest.fixture
def cell():
    layout = kdb.Layout()  # held here: a cell dies with its layout
    layout.dbu = 0.001
    yield layout.create_cell("t")


def region(cell, name, purpose=None):
    number, datatype = prim.LAYERS[name]
    index = cell.layout().layer(number, datatype if purpose is None else purpose)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def um(box):
    return kdb.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


def channels(cell):
    return list((region(cell, "diff") & region(cell, "poly")).each())


@pytest.mark.parametrize("kind, w, l", [("nfet", 2, 0.5), ("pfet", 0.42, 0.15), ("nfet_lvt", 1.005, 0.155),
                                        ("pfet_lvt", 3, 0.35)])
def test_drawn_w_and_l_are_the_diffusion_poly_overlap(kind, w, l, cell):
    dev = prim.mos(cell, kind, w, l)
    (gate,) = channels(cell)
    assert gate.is_box()
    assert (gate.bbox().height(), gate.bbox().width()) == (round(w * 1000), round(l * 1000))
    assert (dev.w, dev.l) == (w, l)


@pytest.mark.parametrize("nf, dummies", [(1, 0), (4, 0), (3, 1), (2, 2)])
def test_nf_fingers_give_nf_gates_and_dummies_at_each_end(nf, dummies, cell):
    dev = prim.mos(cell, "nfet", 1, 0.15, nf=nf, dummies=dummies)
    found = sorted(gate.bbox().left for gate in channels(cell))
    assert len(found) == nf + 2 * dummies
    assert len(dev.gates) == nf and len(dev.dummy_gates) == 2 * dummies
    assert sorted(um(g).left for g in dev.gates) == found[dummies:dummies + nf]
    # Active gates join the gate strap; no dummy gate touches it.
    strap = kdb.Region(um(dev.pins["g"]))
    poly_nets = region(cell, "poly")
    strapped = poly_nets.interacting(region(cell, "licon") & strap)
    assert all(strapped.interacting(kdb.Region(um(g))).count() for g in dev.gates)
    assert not any(strapped.interacting(kdb.Region(um(g))).count() for g in dev.dummy_gates)


# Width and spacing of the drawn layers, as the KLayout deck states them (nm).
SPACING = {"poly": (150, 210), "li1": (170, 170), "met1": (140, 140), "licon": (170, 170), "mcon": (170, 190),
           "diff": (150, 270), "npc": (270, 270), "nsdm": (380, 380), "psdm": (380, 380), "lvtn": (380, 380)}


def assert_widths_and_spaces(cell):
    """The drawn layers keep SPACING, and the poly contacts their distance to diffusion and their npc."""
    for layer, (width, space) in SPACING.items():
        shapes = region(cell, layer)
        assert shapes.width_check(width).is_empty(), layer
        assert shapes.space_check(space).is_empty(), layer
    poly_contacts = region(cell, "licon") & region(cell, "poly")
    assert poly_contacts.separation_check(region(cell, "diff"), 235).is_empty()  # licon.9 + psdm.5a
    assert region(cell, "npc").enclosing_check(poly_contacts, 100).is_empty()


@pytest.mark.parametrize("kind, nf, dummies", [("nfet", 1, 2), ("pfet", 2, 1), ("nfet_lvt", 3, 1), ("pfet_lvt", 1, 0)])
def test_mos_keeps_width_and_spacing(kind, nf, dummies, cell):
    dev = prim.mos(cell, kind, 0.42, prim.MOS_KINDS[kind][2] / 1000, nf=nf, dummies=dummies)
    prim.guard_ring(cell, "n" if kind[0] == "p" else "p", dev.bbox.enlarged(0.3, 0.3))
    assert_widths_and_spaces(cell)


def test_pins_are_met1_and_the_pfet_sits_in_its_well(cell):
    dev = prim.mos(cell, "pfet", 1, 0.15, nf=2, dummies=1)
    met1 = region(cell, "met1")
    for pin in dev.pins.values():
        assert kdb.Region(um(pin)).not_inside(met1).is_empty()
    diff = region(cell, "diff")
    assert diff.not_inside(region(cell, "nwell").sized(-180)).is_empty()  # diff/tap.8
    assert region(cell, "hvtp").is_empty() and region(cell, "lvtn").is_empty()
    assert region(cell, "nsdm").is_empty() and diff.not_inside(region(cell, "psdm")).is_empty()


def test_label_lies_on_its_nets_metal_and_is_refused_off_it(cell):
    dev = prim.mos(cell, "nfet", 1, 0.15, nf=2)
    pin = dev.pins["d"]
    x, y = round(pin.center().x / 0.005) * 0.005, round(pin.center().y / 0.005) * 0.005
    text = prim.label(cell, "met1", "D", x, y, pin=pin)
    point = kdb.Point(round(text.x * 1000), round(text.y * 1000))
    drain_metal = region(cell, "met1").interacting(kdb.Region(um(pin)))
    assert drain_metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1
    assert not drain_metal.interacting(kdb.Region(um(dev.pins["s"]))).count()
    assert not region(cell, "met1", prim.PIN_PURPOSE).not_inside(region(cell, "met1")).count()
    with pytest.raises(ValueError, match="does not lie on met1"):
        prim.label(cell, "met1", "G", dev.bbox.right + 1, dev.bbox.top + 1)
    with pytest.raises(ValueError, match="does not lie on met2"):
        prim.label(cell, "met2", "D", x, y)


def test_every_shape_is_on_the_5nm_grid(cell):
    dev = prim.mos(cell, "pfet_lvt", 3.005, 0.355, nf=3, dummies=1, x=0.115, y=-0.035)
    prim.guard_ring(cell, "n", dev.bbox.enlarged(0.3, 0.3))
    prim.tap(cell, "p", kdb.DBox(20, 0, 20.295, 1.005))
    prim.mim(cell, 2.005, 3.015, x=30, y=0)
    prim.via_stack(cell, kdb.DBox(40, 0, 40.455, 0.385), "li1", "met4")
    prim.wire(cell, "met2", [(50, 0), (52.005, 0), (52.005, 3)], 0.14)
    assert prim.off_grid(cell) == []
    cell.shapes(cell.layout().layer(68, 20)).insert(kdb.Box(0, 0, 1002, 500))
    assert len(prim.off_grid(cell)) == 1
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        prim.check_grid(cell)


# From the decks, not from primitives.CUTS: cut size, spacing, enclosure on every side, on two opposite sides (nm).
DECK = {
    "licon_diff": ("licon", 170, 170, 40, 60),  # licon.1, licon.2, licon.5a, licon.5c
    "licon_tap": ("licon", 170, 170, 60, 120),  # licon.7 asks 0.12 one way; 0.06 across is the primitives' margin
    "licon_poly": ("licon", 170, 170, 50, 80),  # licon.8, licon.8a
    "mcon": ("mcon", 170, 190, 30, 60),  # ct.1, ct.2, m1.4, m1.5
    "via": ("via", 150, 170, 55, 85),  # via.1a, via.2, via.4a, via.5a
    "via2": ("via2", 200, 200, 65, 85),  # via2.1a, via2.2, m3.4, via2.5
    "via3": ("via3", 200, 200, 65, 90),  # via3.1, via3.2, m4.3, via3.5
}


@pytest.mark.parametrize("cut", DECK)
def test_cut_arrays_keep_their_enclosure(cut, cell):
    layer, size, space, every_side, two_sides = DECK[cut]
    # 5 nm short of 4 x 2 cuts at the deck's enclosure: a smaller enclosure would let more in.
    width, height = 4 * (size + space) - space + 2 * two_sides - 5, 2 * (size + space) - space + 2 * every_side - 5
    array = prim.contacts(cell, cut, kdb.DBox(0, 0, width / 1000, height / 1000))
    box = um(array.box)
    cuts = region(cell, layer)
    assert cuts.count() == len(array.cuts) > 1
    assert all(one.is_box() and one.bbox().width() == one.bbox().height() == size for one in cuts.each())
    assert cuts.space_check(space).count() == 0
    for plate in (prim.CUTS[cut].bottom, prim.CUTS[cut].top):
        assert region(cell, plate).enclosing_check(cuts, every_side).count() == 0
    margins = [cuts.bbox().left - box.left, box.right - cuts.bbox().right,
               cuts.bbox().bottom - box.bottom, box.top - cuts.bbox().top]
    assert min(margins) >= every_side
    assert min(margins[:2]) >= two_sides or min(margins[2:]) >= two_sides
    # As many as fit, the larger enclosure taken along either axis.
    def fit(span):
        return (span + space) // (size + space)

    assert len(array.cuts) == max(fit(box.width() - 2 * two_sides) * fit(box.height() - 2 * every_side),
                                  fit(box.width() - 2 * every_side) * fit(box.height() - 2 * two_sides))


def test_via_stack_keeps_every_levels_enclosure(cell):
    stack = prim.via_stack(cell, kdb.DBox(0, 0, 1, 1), "met1", "met4")
    assert stack.cuts == {"via": 9, "via2": 4, "via3": 4}
    for cut in ("via", "via2", "via3"):
        rule = prim.CUTS[cut]
        for layer in (rule.bottom, rule.top):
            assert region(cell, layer).enclosing_check(region(cell, rule.layer), rule.every_side).count() == 0


def test_mim_plates_and_via3_keep_the_capm_rules(cell):
    cap = prim.mim(cell, 5, 4, x=1, y=1)
    capm = region(cell, "capm")
    assert capm.bbox() == um(cap.capm) and (capm.bbox().width(), capm.bbox().height()) == (5000, 4000)
    assert capm.enclosing_check(region(cell, "via3"), 140).count() == 0  # capm.4
    assert region(cell, "met3").enclosing_check(capm, 140).count() == 0  # capm.3
    assert kdb.Region(um(cap.pins["top"])).not_inside(region(cell, "met4")).is_empty()
    assert kdb.Region(um(cap.pins["bot"])).not_inside(region(cell, "met3")).is_empty()
    assert kdb.Region(um(cap.pins["bot"])).interacting(capm).is_empty()


def test_guard_ring_is_closed_and_strapped_all_round(cell):
    dev = prim.mos(cell, "nfet", 1, 0.15, nf=2)
    inner = dev.bbox.enlarged(0.3, 0.3)
    ring = prim.guard_ring(cell, "p", inner)
    for layer in ("tap", "li1", "psdm"):
        shapes = list(region(cell, layer).interacting(kdb.Region(um(ring.pin))).each())
        assert len(shapes) == 1 and shapes[0].holes() == 1
    met1_ring = region(cell, "met1").interacting(kdb.Region(um(ring.pin)))
    assert met1_ring.count() == 1 and next(met1_ring.each()).holes() == 1
    assert kdb.Region(um(dev.bbox)).inside(kdb.Region(um(inner))).count() == 1
    assert region(cell, "licon").inside(region(cell, "tap")).count() >= 4 * 3
    assert region(cell, "diff").separation_check(region(cell, "tap"), 270).count() == 0  # difftap.3


@pytest.mark.parametrize("args, word", [
    (dict(kind="nfet_nokit", w=1, l=0.15), "kind="),
    (dict(kind="nfet", w=-1, l=0.15), "w="),
    (dict(kind="nfet", w=0.3, l=0.15), "w="),
    (dict(kind="nfet", w=1.0001, l=0.15), "w="),
    (dict(kind="nfet", w="1", l=0.15), "w="),
    (dict(kind="pfet_lvt", w=1, l=0.15), "l="),
    (dict(kind="nfet", w=1, l=float("nan")), "l="),
    (dict(kind="nfet", w=1, l=0.15, nf=0), "nf="),
    (dict(kind="nfet", w=1, l=0.15, dummies=-1), "dummies="),
    (dict(kind="nfet", w=1, l=0.15, x=0.0025), "x="),
])
def test_garbled_mos_input_names_the_argument(args, word, cell):
    with pytest.raises(ValueError, match=word):
        prim.mos(cell, **args)
    assert all(cell.shapes(index).is_empty() for index in cell.layout().layer_indexes())


def test_garbled_input_of_the_other_primitives_names_the_argument(cell):
    with pytest.raises(ValueError, match="w="):
        prim.mim(cell, 1.5, 4)
    with pytest.raises(ValueError, match="l="):
        prim.mim(cell, 4, 31)
    with pytest.raises(ValueError, match="cut="):
        prim.contacts(cell, "via4", kdb.DBox(0, 0, 1, 1))
    with pytest.raises(ValueError, match="box="):
        prim.contacts(cell, "via3", kdb.DBox(0, 0, 0.3, 0.3))
    with pytest.raises(ValueError, match="kind="):
        prim.tap(cell, "x", kdb.DBox(0, 0, 1, 1))
    with pytest.raises(ValueError, match="inner="):
        prim.guard_ring(cell, "p", kdb.DBox(0, 0, 0.5, 3))
    with pytest.raises(ValueError, match="width="):
        prim.wire(cell, "met1", [(0, 0), (1, 0)], 0.12)
    with pytest.raises(ValueError, match="bottom="):
        prim.via_stack(cell, kdb.DBox(0, 0, 1, 1), "met3", "met1")


def nets_of(cell):
    """A connectivity extractor over the cell's conductors: source/drain diffusion (diff outside the gates),
    poly, li1, met1 and met2 through their cuts."""
    layout = cell.layout()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(layout.layer(*prim.LAYERS[name]), name)
             for name in ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2")}
    sd = drawn["diff"] - drawn["poly"]
    l2n.register(sd, "sd")
    conductors = [sd, drawn["poly"], drawn["li1"], drawn["met1"], drawn["met2"]]
    for layer in conductors + [drawn["licon"], drawn["mcon"], drawn["via"]]:
        l2n.connect(layer)
    for a, b in ((sd, "licon"), (drawn["poly"], "licon"), (drawn["li1"], "licon"), (drawn["li1"], "mcon"),
                 (drawn["met1"], "mcon"), (drawn["met1"], "via"), (drawn["met2"], "via")):
        l2n.connect(a, drawn[b])
    l2n.extract_netlist()
    layers = {"sd": sd, "poly": drawn["poly"], "met1": drawn["met1"]}

    def net(layer, point):
        found = l2n.probe_net(layers[layer], point)
        assert found is not None, f"nothing on {layer} at {point}"
        return found.cluster_id

    return net


def test_a_row_of_units_has_a_drain_pin_per_unit_and_every_dummy_on_the_source(cell):
    row = prim.mos_row(cell, "pfet", 1, 0.5, ["a", "b", None, "a"], unit_nf=4)
    assert [d is None for d in row.drains] == [False, False, True, False]
    assert [len(g) for g in row.unit_gates] == [4, 4, 4, 4]
    assert len(row.dummy_gates) == 2 + 4
    assert len(channels(cell)) == 4 * 4 + 2
    net = nets_of(cell)
    source, gate = net("met1", row.pins["s"].center()), net("met1", row.pins["g"].center())
    drains = [net("met1", d.center()) for d in row.drains if d is not None]
    assert len({source, gate, *drains}) == 5  # units a and a are joined by the caller, not the row
    for unit, name in zip(row.unit_gates, row.units):
        for gate_box in unit:
            assert net("poly", gate_box.center()) == (source if name is None else gate)
    for gate_box in row.dummy_gates:
        assert net("poly", gate_box.center()) == source
        for side in (-1, 1):  # the diffusion beside a dummy gate is a source or tied to one
            point = kdb.DPoint(gate_box.center().x + side * (gate_box.width() / 2 + 0.1), gate_box.center().y)
            assert net("sd", point) == source
    for strap, unit in zip(row.drains, row.unit_gates):
        if strap is not None:
            middle = kdb.DPoint((unit[0].right + unit[1].left) / 2, unit[0].center().y)
            assert net("sd", middle) == net("met1", strap.center())


def test_a_row_of_dummies_alone_has_no_gate_bar_and_one_net(cell):
    row = prim.mos_row(cell, "pfet", 0.42, 0.15, [None, None, None], unit_nf=2)
    assert row.pins["g"] is None and row.drains == [None] * 3
    assert len(row.dummy_gates) == len(channels(cell)) == 3 * 2 + 2
    net = nets_of(cell)
    source = net("met1", row.pins["s"].center())
    assert all(net("poly", g.center()) == source for g in row.dummy_gates)


@pytest.mark.parametrize("units, unit_nf", [(["a", "b"], 2), (["a", None, "b"], 2), ([None, "a", None], 4),
                                            (["a", "a", None, None, "b"], 2)])
def test_a_row_of_units_keeps_width_and_spacing(units, unit_nf, cell):
    row = prim.mos_row(cell, "pfet", 0.42, 0.15, units, unit_nf=unit_nf)
    prim.guard_ring(cell, "n", row.bbox.enlarged(0.3, 0.3))
    assert_widths_and_spaces(cell)
    # each unit's drain strap is a met1 shape of its own, none touching the source strap or the gate bar
    met1 = region(cell, "met1")
    for strap in row.drains:
        if strap is not None:
            [own] = met1.interacting(kdb.Region(um(strap))).each()
            assert not kdb.Region(own).interacting(kdb.Region(um(row.pins["s"]))).count()
            assert not kdb.Region(own).interacting(kdb.Region(um(row.pins["g"]))).count()


def test_units_of_a_row_sit_at_one_pitch_on_the_grid(cell):
    row = prim.mos_row(cell, "pfet_lvt", 1.005, 0.355, ["a", "b", None, "c", "d"], unit_nf=2, x=0.115, y=-0.035)
    lefts = [unit[0].left for unit in row.unit_gates]
    assert len({round(b - a, 3) for a, b in zip(lefts, lefts[1:])}) == 1
    assert round(lefts[1] - lefts[0], 3) == round(2 * (0.355 + 0.28), 3)
    assert prim.off_grid(cell) == []


@pytest.mark.parametrize("args, word", [
    (dict(units=["a"], unit_nf=3), "unit_nf="),
    (dict(units=["a"], unit_nf=0), "unit_nf="),
    (dict(units=[]), "units="),
    (dict(units="ab"), "units="),
    (dict(units=["a", ""]), "units="),
    (dict(units=["a"] * 101), "units="),
    (dict(units=["a"], dummies=-1), "dummies="),
])
def test_garbled_row_input_names_the_argument(args, word, cell):
    with pytest.raises(ValueError, match=word):
        prim.mos_row(cell, "pfet", 1, 0.5, **args)
    assert all(cell.shapes(index).is_empty() for index in cell.layout().layer_indexes())
