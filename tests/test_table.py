"""The gm/ID tables against a second simulation at one point, the lookup on and off the grid, and every way
a table file must fail to load."""

import gzip
import os
import re

import numpy as np
import pandas as pd
import pytest

from whittle import kit, spice, table
from conftest import ROOT

K_T = 1.380649e-23 * 300.15
GAMMA_NFET = 1.9  # the plan's check of the kit's nfet_01v8 at L = 0.5 um, tt, strong inversion


def close(value, rel):
    """Relative closeness alone: pytest.approx's default absolute 1e-12 would pass any two femtofarads."""
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """The one-point deck's printed values, loaded through the kit's .lib card."""
    library = kit.library()
    text = (ROOT / "tests/cases/one_point.sp").read_text().replace("{lib}", str(library))
    log = spice.run(tmp_path_factory.mktemp("one_point"), text)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log)}
    assert len(values) == 15, log[-2000:]
    return values


@pytest.fixture(scope="module")
def nfet(tables):
    return table.load(tables, "nfet_01v8", "tt")


@pytest.fixture(scope="module")
def pfet(tables):
    return table.load(tables, "pfet_01v8", "tt")


def test_gm_id_and_id_w_against_a_direct_operating_point(direct, nfet, pfet):
    at_n = dict(L=0.5, VDS=0.9, VSB=0.3, VGS=0.7)
    assert nfet.look_up("GM_ID", **at_n) == close(direct["gm_n"] / direct["id_n"], 0.002)
    assert nfet.look_up("ID_W", **at_n) == close(direct["id_n"] / 1.0, 0.002)
    at_p = dict(L=0.5, VDS=0.9, VSB=0.3, VGS=0.9)
    assert pfet.look_up("GM_ID", **at_p) == close(direct["gm_p"] / direct["id_p"], 0.002)
    assert pfet.look_up("ID_W", **at_p) == close(direct["id_p"] / 1.0, 0.002)


def test_interpolation_half_a_step_off_the_grid(direct, nfet):
    at = dict(L=0.5, VDS=0.9, VSB=0.3, VGS=0.7125)
    assert nfet.look_up("ID", **at) == close(direct["id_m"], 0.005)
    assert nfet.look_up("GM_ID", **at) == close(direct["gm_m"] / direct["id_m"], 0.005)


def test_capacitances_against_an_ac_simulation(direct, nfet, pfet):
    """The DC sweep's capacitances leave out the overlaps; the table adds them, and an AC drive of the gate or
    the drain sees everything."""
    at_n = dict(L=0.5, VDS=0.9, VSB=0.3, VGS=0.7)
    at_p = dict(L=0.5, VDS=0.9, VSB=0.3, VGS=0.9)
    assert nfet.look_up("CGG", **at_n) == close(direct["cgg_n"], 0.02)
    assert not nfet.look_up("CGG", **at_n) - direct["overlap_n"] == close(direct["cgg_n"], 0.1), \
        "without its overlaps CGG would miss the AC figure"
    assert nfet.look_up("CDD", **at_n) == close(direct["cdd_n"], 0.02)
    assert pfet.look_up("CGG", **at_p) == close(direct["cgg_p"], 0.02)
    assert pfet.look_up("CDD", **at_p) == close(direct["cdd_p"], 0.02)


def test_thermal_noise_against_4kt_gamma_gm(direct, nfet):
    at = dict(L=0.5, VDS=0.9, VSB=0.0, VGS=0.9)
    sth = nfet.look_up("STH", **at)
    hand = 4 * K_T * GAMMA_NFET * nfet.look_up("GM", **at)
    assert sth == close(hand, 0.2)
    assert sth == close(direct["onoise.m.xs.msky130_fd_pr__nfet_01v8.id"], 0.002)
    assert nfet.look_up("SFL", **at) == close(direct["onoise.m.xs.msky130_fd_pr__nfet_01v8.1overf"], 0.002)


def test_ss_tables_run_through_the_projects_runner(tables):
    """The kit's ss models stop on a BSIM4 check unless .spiceinit holds ng_nomodcheck (DR-17)."""
    slow = table.load(tables, "nfet_01v8", "ss")
    typical = table.load(tables, "nfet_01v8", "tt")
    at = dict(L=0.5, VDS=0.9, VSB=0.0, VGS=0.9)
    assert slow.meta["temp_c"] == "85" and slow.meta["process"] == "ss"
    assert 0.5 < slow.look_up("ID", **at) / typical.look_up("ID", **at) < 0.95


def test_header_names_kit_corner_temperature_and_ngspice(nfet):
    assert nfet.meta["kit"].startswith("sky130A") and nfet.meta["corner"] == "tt" and nfet.meta["temp_c"] == "27"
    assert re.fullmatch(r"ngspice-\S+", nfet.meta["ngspice"]) and nfet.meta["finger_width_um"] == "1"
    assert nfet.meta["device"] == "sky130_fd_pr__nfet_01v8"


def test_deck_holds_one_instance_per_length_and_nested_sweeps():
    grid = table.Grid(lengths=(0.15, 0.35, 0.5, 1.0), vsb=(0, 0.2, 0.4))
    device = kit.device("pfet_01v8_lvt")
    text = table.deck(device, kit.Corner("tt", "tt", 27), grid)
    assert len(re.findall(r"(?m)^x\d+ .* sky130_fd_pr__pfet_01v8_lvt l=", text)) == 3, "pfet_01v8_lvt starts at 0.35 um"
    assert len(re.findall(r"(?m)^dc vg 0 -1\.8 -0\.025 vd 0 -1\.8 -0\.05$", text)) == 3
    assert not re.search(r"(?m)^\.lib ", text) and ".include" in text


# lookups on and off the grid

def test_lookup_at_the_grid_edges_returns_the_table_value(tables, nfet):
    frame = pd.read_csv(table.path(tables, "nfet_01v8", "tt"), comment="#")
    corner = frame[(frame.L == 1) & (frame.VSB == 0.3) & (np.isclose(frame.VDS, 1.8)) & (np.isclose(frame.VGS, 1.8))]
    assert nfet.look_up("ID", L=1, VDS=1.8, VSB=0.3, VGS=1.8) == close(corner["ID"].iloc[0], 1e-6)
    low = frame[(frame.L == 0.18) & (frame.VSB == 0) & (frame.VDS == 0) & (frame.VGS == 0)]
    assert nfet.look_up("GDS", L=0.18, VDS=0, VSB=0, VGS=0) == close(low["GDS"].iloc[0], 1e-6)


def test_lookup_inside_lies_between_its_neighbours(nfet):
    at = dict(VDS=0.9, VSB=0.0, VGS=0.8)
    short, middle, long = (nfet.look_up("ID_W", L=length, **at) for length in (0.5, 0.75, 1.0))
    assert long < middle < short
    assert nfet.look_up("ID_W", L=0.5, VDS=0.9, VSB=0.15, VGS=0.8) < short


def test_curves_are_the_lookup_along_the_gate_grid(nfet):
    found = nfet.curves(("ID", "GM"), L=0.75, VDS=0.9, VSB=0.15)
    gates = nfet.axes["VGS"]
    for name in ("ID", "GM"):
        assert np.allclose(found[name], nfet.look_up(name, L=0.75, VDS=0.9, VSB=0.15, VGS=gates), rtol=1e-12, atol=0)
    with pytest.raises(table.TableError, match="L = 1.0001 um is outside"):
        nfet.curves(("ID",), L=1.0001, VDS=0.9, VSB=0)


@pytest.mark.parametrize("point, words", [
    (dict(L=1.0001, VDS=0.9, VSB=0, VGS=0.8), "L = 1.0001 um is outside the table's grid (0.18 to 1 um)"),
    (dict(L=0.179, VDS=0.9, VSB=0, VGS=0.8), "L = 0.179 um is outside"),
    (dict(L=0.5, VDS=1.81, VSB=0, VGS=0.8), "VDS = 1.81 V is outside the table's grid (0 to 1.8 V)"),
    (dict(L=0.5, VDS=0.9, VSB=-0.01, VGS=0.8), "VSB = -0.01 V is outside the table's grid (0 to 0.3 V)"),
    (dict(L=0.5, VDS=0.9, VSB=0.31, VGS=0.8), "VSB = 0.31 V is outside"),
    (dict(L=0.5, VDS=0.9, VSB=0, VGS=1.805), "VGS = 1.805 V is outside the table's grid (0 to 1.8 V)"),
    (dict(L=0.5, VDS=0.9, VSB=0, VGS=np.array([0.5, -0.01])), "VGS = -0.01..0.5 V is outside"),
])
def test_lookup_just_past_the_edge_names_the_axis_and_range(nfet, point, words):
    with pytest.raises(table.TableError) as error:
        nfet.look_up("ID", **point)
    assert words in str(error.value)


def test_lookup_by_gm_id_round_trips_and_stops_at_its_reach(nfet):
    at = dict(L=0.5, VDS=0.9, VSB=0.0)
    for gate in (0.6, 0.75, 1.2):
        ratio = nfet.look_up("GM_ID", VGS=gate, **at)
        assert nfet.look_up("VGS", GM_ID=ratio, **at) == pytest.approx(gate, abs=0.001)
    peak = max(nfet.look_up("GM_ID", VGS=np.linspace(0, 1.8, 73), **at))
    with pytest.raises(table.TableError, match="GM_ID = 40 /V is outside the table's reach"):
        nfet.look_up("ID_W", GM_ID=40, **at)
    with pytest.raises(table.TableError, match="outside the table's reach"):
        nfet.look_up("ID_W", GM_ID=0.5, **at)
    assert nfet.look_up("ID_W", GM_ID=np.array([5.0, 15.0]), **at)[0] > nfet.look_up("ID_W", GM_ID=15.0, **at)
    assert peak < 40


def test_lookup_defaults_are_the_starter_kits(nfet):
    assert nfet.look_up("ID_W", VGS=0.8) == nfet.look_up("ID_W", L=0.18, VDS=0.9, VSB=0, VGS=0.8)
    assert nfet.look_up("VGS", GM_ID=12, L=1.0) == nfet.look_up("VGS", GM_ID=12, L=1.0, VDS=0.9, VSB=0)


def test_lookup_needs_one_of_vgs_and_gm_id(nfet):
    with pytest.raises(table.TableError, match="one of VGS and GM_ID"):
        nfet.look_up("ID", L=0.5, VDS=0.9, VSB=0)
    with pytest.raises(table.TableError, match="no column 'IDS'"):
        nfet.look_up("IDS", L=0.5, VDS=0.9, VSB=0, VGS=0.5)


def synthetic(ratio):
    """A table of two lengths, VSB and VDS values each, with the given gm/ID over VGS 0 to 1.8 V in 0.1 V steps."""
    gates = np.round(np.arange(19) * 0.1, 9)
    fixed = {"W": 1.0, "ID": 1e-6, "GDS": 1e-7, "GMB": 1e-7, "CGG": 1e-15, "CGS": 1e-15, "CGD": 1e-16, "CDD": 1e-16,
             "VTH": 0.5, "STH": 1e-24, "SFL": 1e-18}
    rows = [dict(fixed, L=length, VGS=gate, VDS=vds, VSB=vsb, GM=value * 1e-6)
            for length in (0.5, 1.0) for vsb in (0.0, 0.3) for vds in (0.0, 1.8) for gate, value in zip(gates, ratio)]
    return table.Table({}, table.derive(pd.DataFrame(rows)))


def test_gm_id_lookup_takes_the_highest_gate_voltage_of_a_plateau():
    # the peak, a fall, a plateau that rises again, then the strong-inversion fall
    plateau = synthetic([20, 24, 26, 25, 22, 18, 17, 17.5, 18, 16, 12, 9, 7, 6, 5, 4.5, 4, 3.5, 3])
    at = dict(L=0.5, VDS=1.8, VSB=0)
    assert 0.8 < plateau.look_up("VGS", GM_ID=17.25, **at) < 0.9, "three crossings: near 0.55, 0.65 and 0.85 V"
    assert 0.8 < plateau.look_up("VGS", GM_ID=17.75, **at) < 0.9
    assert 0.4 < plateau.look_up("VGS", GM_ID=19, **at) < 0.5, "one crossing, before the plateau"


def test_gm_id_reach_runs_from_the_global_peak():
    early = [20, 30, 25, 27, 22, 18, 15, 12, 10, 8, 7, 6, 5, 4.5, 4, 3.5, 3.2, 3.1, 3]
    late = [20, 27, 25, 30, 22, 18, 15, 12, 10, 8, 7, 6, 5, 4.5, 4, 3.5, 3.2, 3.1, 3]
    assert 0.1 < synthetic(early).look_up("VGS", L=0.5, VDS=1.8, VSB=0, GM_ID=29) < 0.2
    assert 0.3 < synthetic(late).look_up("VGS", L=0.5, VDS=1.8, VSB=0, GM_ID=29) < 0.4
    with pytest.raises(table.TableError, match=r"\(3 to 30 /V\)"):
        synthetic(late).look_up("VGS", L=0.5, VDS=1.8, VSB=0, GM_ID=30.5)


def test_a_vds_of_zero_has_no_gm_id(nfet):
    with pytest.raises(table.TableError, match="no gm/ID at L = 0.5 um, VDS = 0 V"):
        nfet.look_up("ID_W", L=0.5, VDS=0, VSB=0, GM_ID=10)
    with pytest.raises(table.TableError, match="GM_ID has no value at L = 0.5 um, VDS = 0 V, VSB = 0 V, VGS = 0.8 V"):
        nfet.look_up("GM_ID", L=0.5, VDS=0, VSB=0, VGS=0.8)
    with pytest.raises(table.TableError, match="GM_ID has no value"):
        nfet.look_up("GM_ID", L=0.5, VDS=0.025, VSB=0, VGS=0.8)
    assert nfet.look_up("GM_ID", L=0.5, VDS=0.05, VSB=0, VGS=0.8) > 0


def test_lengths_and_bias_take_one_value(nfet):
    with pytest.raises(table.TableError, match="L takes one value"):
        nfet.look_up("ID", L=[0.5, 1.0], VDS=0.9, VSB=0, VGS=0.8)


# garbled and missing tables

def rewrite(tables, tmp_path, change):
    text = gzip.open(table.path(tables, "nfet_01v8", "tt"), "rt").read()
    target = tmp_path / "nfet_01v8" / "tt.csv.gz"
    target.parent.mkdir(parents=True, exist_ok=True)
    with gzip.open(target, "wt") as out:
        out.write(change(text))
    return target


def drop_line(text, number):
    lines = text.split("\n")
    return "\n".join(lines[:number] + lines[number + 1:])


def test_a_missing_table_says_to_run_whittle_table(tmp_path):
    with pytest.raises(table.TableError, match=r"no such table; run `whittle table` first"):
        table.load(tmp_path, "nfet_01v8", "tt")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("# ngspice:", "# simulator:"), "the header lacks ngspice"),
    (lambda text: text.replace(",GM_GDS\n", ",GMGDS\n", 1), "are not the table's"),
    (lambda text: re.sub(r"(?m)^(0\.18,1,0\.1,)\S+?,", r"\1abc,", text, count=1), "garbled"),
    (lambda text: drop_line(text, 200), "do not fill the grid"),
    (lambda text: re.sub(r"(?m)^(0\.5,1,0\.8,0\.9,0,)[^,]+", r"\1nan", text, count=1), "column ID holds a value"),
    (lambda text: text.replace("\n0.18,1,0.05,", "\n0.18,1,0.1,", 1), "not a regular grid"),
])
def test_a_garbled_table_fails(tables, tmp_path, change, words):
    with pytest.raises(table.TableError) as error:
        table.Table.read(rewrite(tables, tmp_path, change))
    assert words in str(error.value)


def test_a_table_that_is_not_gzip_or_is_cut_off_fails(tables, tmp_path):
    plain = tmp_path / "plain.csv.gz"
    plain.write_text("L,W\n1,2\n")
    with pytest.raises(table.TableError, match="not a readable gzip'd table"):
        table.Table.read(plain)
    cut = tmp_path / "cut.csv.gz"
    data = table.path(tables, "nfet_01v8", "tt").read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(table.TableError, match="not a readable gzip'd table"):
        table.Table.read(cut)


def test_tables_are_written_through_a_temporary_name(tables, tmp_path):
    frame = pd.read_csv(table.path(tables, "nfet_01v8", "tt"), comment="#")
    meta = dict.fromkeys(table.META, "x")
    del meta["ngspice"]
    with pytest.raises(table.TableError, match="the header lacks ngspice"):
        table.write(frame, tmp_path / "t.csv.gz", meta)
    assert list(tmp_path.iterdir()) == []


def test_grid_checks():
    devices = [kit.device("nfet_01v8")]
    table.Grid().check(devices)
    for grid, words in [(table.Grid(vgs_step=0.026), "VGS step 0.026 V must lie in (0, 0.025] V"),
                        (table.Grid(vds_step=0.051), "VDS step 0.051 V must lie"),
                        (table.Grid(vgs_step=0.022), "does not divide 1.8 V"),
                        (table.Grid(lengths=(0.5, 0.18)), "two or more rising values"),
                        (table.Grid(lengths=(0.14, 0.5)), "lengths must lie within 0.15 to 20"),
                        (table.Grid(lengths=(0.152, 0.5)), "off the 5 nm grid"),
                        (table.Grid(lengths=(0.5, 20.005)), "lengths must lie within 0.15 to 20"),
                        (table.Grid(vsb=(0.0, 1.85)), "VSB must lie within 0 to 1.8"),
                        (table.Grid(vsb=(0.0,)), "VSB 0 must be two or more"),
                        (table.Grid(wf=0.41), "under nfet_01v8's minimum 0.42 um")]:
        with pytest.raises(table.TableError) as error:
            grid.check(devices)
        assert words in str(error.value)
    with pytest.raises(table.TableError, match="fewer than two lengths"):
        table.Grid(lengths=(0.15, 0.3, 0.4)).check([kit.device("pfet_01v8_lvt")])


def test_the_command_writes_each_table_and_its_plot(tables):
    found = sorted(path.relative_to(tables).as_posix() for path in tables.rglob("*.csv.gz"))
    assert found == ["nfet_01v8/ss.csv.gz", "nfet_01v8/tt.csv.gz", "pfet_01v8/ss.csv.gz", "pfet_01v8/tt.csv.gz"]
    plots = sorted(path.relative_to(tables).as_posix() for path in tables.glob("*/*.png"))
    assert plots == [name.replace(".csv.gz", ".png") for name in found]
    assert all(os.path.getsize(path) > 0 for path in tables.rglob("*.png"))
    assert not list(tables.glob(".stage-*"))
