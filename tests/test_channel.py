"""The channel router: where stubs may stand, and the refusals that name what is wrong."""

import klayout.db as kdb
import pytest

from whittle.layout import channel
from whittle.layout.channel import Device


def cell():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("t")


def pair():
    n = Device("MN", "nfet", 1, 0.15, 1, {"d": "out", "g": "in", "s": "vss", "b": "vss"})
    p = Device("MP", "pfet", 1, 0.15, 1, {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}, well="vdd")
    return n, p


def test_an_inverter_routes_and_labels_its_ports():
    layout, top = cell()
    n, p = pair()
    tracks = channel.build(top, [n], [[p]], [], ["vss", "out", "in", "vdd"], ["in", "out"])
    assert set(tracks) == {"vss", "out", "in", "vdd"}
    assert tracks["vss"].center().y < tracks["out"].center().y < tracks["vdd"].center().y


def test_a_net_without_a_track_is_named():
    layout, top = cell()
    n, p = pair()
    with pytest.raises(channel.RouteError, match="no track for net in"):
        channel.build(top, [n], [[p]], [], ["vss", "out", "vdd"], [])


def test_a_track_with_nothing_on_it_is_named():
    layout, top = cell()
    n, p = pair()
    with pytest.raises(channel.RouteError, match="net spare has a track but nothing on it"):
        channel.build(top, [n], [[p]], [], ["vss", "out", "in", "spare", "vdd"], [])


@pytest.mark.parametrize("taken, asked", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("dx, free", [(0.39, False), (0.41, True), (-0.39, False), (-0.41, True)])
def test_other_nets_keep_m2_spacing_in_either_order(taken, asked, dx, free):
    """Pads 0.26 wide: centres 0.40 apart leave m2.2's 0.14; just under is refused, just over taken."""
    stubs = channel._Stubs()
    stubs.take(taken, 1.0, 0.13, 0, 5)
    assert stubs.free(asked, 1.0 + dx, 0.13, 1, 2) is free
    assert stubs.free(asked, 1.0 + dx, 0.13, 5.1, 6) is free  # 0.1 above the span's end: still beside it
    assert stubs.free(asked, 1.0 + dx, 0.13, 5.2, 6)  # 0.2 above the span's end: clear of it


@pytest.mark.parametrize("dx, free", [(0.0, True), (0.26, True), (0.30, False), (0.40, True)])
def test_one_net_merges_or_keeps_apart(dx, free):
    stubs = channel._Stubs()
    stubs.take("a", 0.0, 0.13, 0, 5)
    assert stubs.free("a", dx, 0.13, 1, 2) is free


def test_pfets_of_one_nwell_must_share_its_bulk():
    layout, top = cell()
    n, p = pair()
    other = Device("MPX", "pfet", 1, 0.15, 1, {"d": "out", "g": "in", "s": "vdd", "b": "in"}, well="in")
    with pytest.raises(channel.RouteError, match="share an nwell but name different bulks"):
        channel.build(top, [n], [[p, other]], [], ["vss", "out", "in", "vdd"], [])
