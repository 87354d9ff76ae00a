"""`whittle size afe`: the spec and fit readers, the choice of the worst corner and the cheapest candidate,
the command's outputs and its refusals, and the sized gm against a direct operating point."""

import dataclasses
import json
import pathlib
import re

import pytest

from whittle import cli, kit, params, spice
from whittle.size import csa, disc, shared

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pixel_afe.toml"
TT_LIMITS = "tests/cases/size/tt.limits.toml"
# the disc's timing shares, out of reach for every disc of the grid, so that a test may judge the rest
TIMING = '"channel_jitter", "threshold_sigma", "disc_jitter", "disc_decision"'


def spec_text(**changes):
    """specs/pixel_afe.toml with `key = value` lines replaced."""
    text = SPEC.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
        assert count == 1, key
    return text


def write_spec(tmp_path, **changes):
    path = tmp_path / "spec.toml"
    path.write_text(spec_text(**changes))
    return path


def test_the_committed_spec_reads_and_names_the_locked_limits():
    spec = shared.read_spec(SPEC)
    assert spec.limits == "signoff/afe.limits.toml"
    assert spec.detector == pytest.approx(100e-15) and spec.charge == pytest.approx(2e-15)
    rows = shared.read_limits(spec.limits)
    assert rows["enc"] == (200, "max") and rows["sensitivity"] == (50, "min")


def test_the_benches_use_the_specs_operating_point():
    spec = shared.read_spec(SPEC)
    for bench in ("pulse.sp", "noise.sp", "offset.sp"):
        text = (ROOT / "benches" / bench).read_text()
        assert re.search(r"(?m)^\.param iref_a = (\S+)u", text)[1] == f"{spec.iref * 1e6:g}"
        assert re.search(r"(?m)^\.param idisc_a = (\S+)u", text)[1] == f"{spec.idisc * 1e6:g}"
        assert float(re.search(r"(?m)^\.param vbl_v = (\S+)", text)[1]) == spec.vbl


@pytest.mark.parametrize("text, words", [
    (None, "cannot be read"),
    ("block = [", "not TOML"),
    ("", "field block"),
])
def test_a_missing_or_garbled_spec_fails(tmp_path, text, words):
    path = tmp_path / "spec.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(shared.SizeError, match=words):
        shared.read_spec(path)


@pytest.mark.parametrize("key, value, words", [
    ("detector_ff", "0", "sensor.detector_ff = 0 is not a positive number"),
    ("margin", '"1.3"', "shares.margin"),
    ("block", '"disc"', "this command sizes block 'afe'"),
    ("threshold_fc", "3", "must lie under"),
    ("core_range_low_uw", "30", "shares.core_range_low_uw must lie under shares.core_range_high_uw"),
    ("core_range_high_uw", "0", "shares.core_range_high_uw = 0 is not a positive number"),
])
def test_a_bad_spec_field_names_itself(tmp_path, key, value, words):
    with pytest.raises(shared.SizeError, match=re.escape(words)):
        shared.read_spec(write_spec(tmp_path, **{key: value}))


def test_a_supply_the_corners_do_not_share_fails(tmp_path, sizing_tables):
    spec = shared.read_spec(write_spec(tmp_path, vdd=1.9, limits=f'"{TT_LIMITS}"'))
    with pytest.raises(shared.SizeError, match="operating.vdd = 1.9 V but corner tt"):
        csa.size(spec, sizing_tables)


def test_a_spec_without_a_field_names_it(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("baseline_e = 280\n", ""))
    with pytest.raises(shared.SizeError, match=r"shares\.baseline_e is missing"):
        shared.read_spec(path)
    path.write_text(SPEC.read_text().replace("core_range_high_uw = 30\n", ""))
    with pytest.raises(shared.SizeError, match=r"shares\.core_range_high_uw is missing"):
        shared.read_spec(path)


def test_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(shared.SizeError, match="run `whittle table` first"):
        shared.read_fits(tmp_path)
    (tmp_path / "pelgrom.csv").write_text("device,avt_mv_um\nnfet_01v8,abc\n")
    with pytest.raises(shared.SizeError, match="garbled|no fit"):
        shared.read_fits(tmp_path)


def test_a_missing_or_garbled_table_fails(tmp_path, tables):
    with pytest.raises(shared.SizeError, match="run `whittle table` first"):
        shared.load_tables(tmp_path, ["tt"])
    broken = tmp_path / "broken"
    (broken / "nfet_01v8").mkdir(parents=True)
    (broken / "nfet_01v8" / "tt.csv.gz").write_bytes(b"not a gzip file")
    with pytest.raises(shared.SizeError, match="not a readable gzip'd table"):
        shared.load_tables(broken, ["tt"])


SHARES = [shared.Share("enc", "enc_e", 154, "max", "e-"), shared.Share("sensitivity", "sensitivity_mv_fc", 65, "min", "mV/fC"),
          shared.Share("baseline", "baseline_e", 280, "max", "e-", ("tt", "ss"))]


def test_worst_takes_the_least_margin_in_either_order():
    a = {"enc_e": 150, "sensitivity_mv_fc": 70, "baseline_e": 100}
    b = {"enc_e": 100, "sensitivity_mv_fc": 66, "baseline_e": 270}
    found = shared.worst(SHARES, {"tt": a, "ss": b})
    assert found["enc"] == (pytest.approx(154 / 150), "tt")
    assert found["sensitivity"] == (pytest.approx(66 / 65), "ss")
    assert found["baseline"] == (pytest.approx(280 / 270), "ss")
    flipped = shared.worst(SHARES, {"ss": b, "tt": a})
    assert flipped == found


def test_a_share_counts_only_its_own_corners():
    far = {"enc_e": 100, "sensitivity_mv_fc": 70, "baseline_e": 900}
    near = {"enc_e": 100, "sensitivity_mv_fc": 70, "baseline_e": 100}
    assert shared.worst(SHARES, {"tt": near, "ff": far})["baseline"][0] > 1


def test_the_core_range_shares_come_from_the_spec():
    held = {share.name: share for share in csa.shares(shared.read_spec(SPEC), shared.read_limits("signoff/afe.limits.toml"))}
    assert (held["core_range_high"].bound, held["core_range_high"].sense) == (pytest.approx(30), "max")
    assert (held["core_range_low"].bound, held["core_range_low"].sense) == (pytest.approx(9), "min")
    assert held["core_range_high"].corners == ("tt",)


@pytest.mark.parametrize("share", csa.shares(shared.read_spec(SPEC), shared.read_limits("signoff/afe.limits.toml"))
                         + disc.shares(shared.read_spec(SPEC)), ids=lambda share: share.name)
def test_a_case_just_past_each_share_fails(share):
    inside = share.bound * (0.99 if share.sense == "max" else 1.01)
    past = share.bound * (1.01 if share.sense == "max" else 0.99)
    corner = share.corners[0] if share.corners else "ss"
    assert shared.worst([share], {corner: {share.figure: inside}})[share.name][0] >= 1
    assert shared.worst([share], {corner: {share.figure: past}})[share.name][0] < 1


def test_least_power_among_unequal_candidates_in_both_orders():
    cheap, dear, tie = (20.0, (5,), "cheap", {}), (24.0, (1,), "dear", {}), (20.0, (7,), "tie", {})
    assert shared.least_power([cheap, dear, tie])[2] == "cheap"
    assert shared.least_power([tie, dear, cheap])[2] == "cheap"
    assert shared.least_power([dear])[2] == "dear"
    assert shared.least_power([]) is None


def test_the_reference_mirror_sets_every_branch():
    spec = shared.read_spec(SPEC)
    candidate = csa.Candidate(0.18, 8, 0.7, 16, 4, 4, 8, (1, 1.0), (1, 1.0), 10, 10e-15, 200e-15)
    flow = csa.currents(spec, candidate)
    # MND returns one of MNX's ten fingers of a unit, a fortieth of the diode's current: iref x 40/39
    assert flow["reference"] == pytest.approx(spec.iref * 40 / 39)
    assert flow["unit"] == pytest.approx(flow["reference"] / 4)
    assert flow["core"] == pytest.approx(4 * flow["reference"])
    assert flow["discharge"] == pytest.approx(flow["unit"] / 10)
    assert flow["supply"] == pytest.approx(flow["reference"] * (1 + 3 / 4 + 4 + 1 / 40))


def test_the_reference_diode_weighs_on_every_branch_it_mirrors():
    spec = shared.read_spec(SPEC)
    candidate = csa.Candidate(0.18, 8, 0.7, 16, 4, 4, 8, (1, 1.0), (1, 1.0), 10, 10e-15, 200e-15)
    weights = csa.spread_weights(csa.currents(spec, candidate), candidate)
    # supply 5.775 units of the diode's current; the loop returns 1/39 of any change in MPX or MND
    share = 0.25 / 5.775
    assert weights["MPREF"][0] == pytest.approx(1 / 39 + share * (3 + 0.1 + 16))
    assert weights["MPREF"][0] == pytest.approx(0.8525, rel=1e-3)
    assert weights["MP1"] == pytest.approx((share * 16, 1.0))
    assert weights["MPA"] == pytest.approx((2 * share, 0.0))
    assert weights["MND"] == pytest.approx((1 / 39, 1 / 39))
    assert weights["MPREF"][1] == pytest.approx(1 + 1 / 39)


def test_the_nearest_size_to_a_share_out_of_reach_in_both_orders():
    near, far, cheap = (0.9, 28.0, (1,), "near", {}), (0.8, 20.0, (1,), "far", {}), (0.9, 25.0, (2,), "cheap", {})
    assert shared.nearest([near, far, cheap])[3] == "cheap"
    assert shared.nearest([cheap, far, near])[3] == "cheap"
    assert shared.nearest([far, near])[3] == "near"
    assert shared.nearest([]) is None


def test_out_of_reach_names_known_shares(tmp_path):
    assert shared.read_spec(SPEC).out_of_reach == ("csa_jitter", "channel_jitter", "disc_offset", "threshold_sigma",
                                                "disc_jitter", "disc_decision")
    with pytest.raises(shared.SizeError, match="shares.out_of_reach"):
        shared.read_spec(write_spec(tmp_path, out_of_reach='["jitter"]'))


def test_the_least_cf_keeps_the_swing_at_the_low_cap_corner():
    spec = shared.read_spec(SPEC)
    cf = csa.cf_for_swing(spec, kit.corners())
    # 10 fC over 1.05 V is 9.52 fF, less the layout's 1.11 fF, at 0.89 of the drawn value
    assert cf == pytest.approx((10 / 1.05 - 1.11) / 0.89 * 1e-15, rel=1e-4)


def size_cli(tmp_path, spec, tables, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    return cli.main(["size", "afe", "--spec", str(spec), "--out", str(out), "--tables", str(tables)]), out


def test_sizing_writes_the_design_and_its_netlists(tmp_path, sizing_tables, monkeypatch, capsys):
    spec = write_spec(tmp_path, limits=f'"{TT_LIMITS}"', out_of_reach=f"[{TIMING}]", csa_jitter_ps=100, offset_e=500)
    status, out = size_cli(tmp_path, spec, sizing_tables, monkeypatch)
    assert status == 0, capsys.readouterr().err
    text = (out / "design" / "afe.json").read_text()
    design = json.loads(text)
    assert design["generator"].startswith("whittle size afe")
    assert text == json.dumps(design, indent=1, sort_keys=True) + "\n"
    assert list(design["predictions"]) == ["tt"]
    values = params.read(out / "xschem" / "csa.tcl", "csa")
    assert values == design["cells"]["csa"]["sizes"]
    netlist = (out / "cells" / "csa.spice").read_text()
    assert f"XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 L={values['mn1_l']:g} W={values['mn1_w']:g} " in netlist
    assert (out / "cells" / "afe.spice").is_file()
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^share csa_jitter\s+<= 100 ps\s+\S+\s+1\.\d+$", printed)
    assert re.search(r"(?m)^row jitter\s+<= 100 ps\s+\S+\s+\d\.\d+$", printed)


def test_a_share_out_of_reach_gives_the_nearest_size(tmp_path, sizing_tables, monkeypatch, capsys):
    spec = write_spec(tmp_path, limits=f'"{TT_LIMITS}"', csa_jitter_ps=40, out_of_reach=f'["csa_jitter", {TIMING}]',
                      offset_e=500)
    status, out = size_cli(tmp_path, spec, sizing_tables, monkeypatch)
    assert status == 0, capsys.readouterr().err
    assert re.search(r"(?m)^share csa_jitter\s+<= 40 ps\s+\S+\s+0\.\d+   out of reach", capsys.readouterr().out)
    assert json.loads((out / "design" / "afe.json").read_text())["shares"]["csa_jitter"]["out_of_reach"] is True


@pytest.mark.parametrize("changes, words", [
    ({"baseline_e": 10}, "at best baseline reaches"),
    ({"csa_power_uw": 5}, "at best"),
    ({"csa_jitter_ps": 500}, "which a size keeps; take it off the list"),
])
def test_shares_that_no_size_meets_write_nothing(tmp_path, sizing_tables, monkeypatch, capsys, changes, words):
    spec = write_spec(tmp_path, limits=f'"{TT_LIMITS}"', **changes)
    status, out = size_cli(tmp_path, spec, sizing_tables, monkeypatch)
    error = capsys.readouterr().err.strip()
    assert status == 2 and len(error.splitlines()) == 1
    assert words in error or "no candidate" in error
    assert not (out / "design").exists() and not (out / "cells").exists()


def test_a_netlist_that_cannot_be_made_writes_nothing(tmp_path, sizing_tables, monkeypatch, capsys):
    monkeypatch.setenv("XSCHEM", str(tmp_path / "no-xschem"))
    spec = write_spec(tmp_path, limits=f'"{TT_LIMITS}"', out_of_reach=f"[{TIMING}]", csa_jitter_ps=100, offset_e=500)
    status, out = size_cli(tmp_path, spec, sizing_tables, monkeypatch)
    error = capsys.readouterr().err.strip()
    assert status == 2 and len(error.splitlines()) == 1 and "make netlist failed" in error
    assert not (out / "design").exists() and not (out / "cells").exists()


def test_a_corner_the_tables_lack_fails(tmp_path, sizing_tables, monkeypatch, capsys):
    status, out = size_cli(tmp_path, SPEC, sizing_tables, monkeypatch)
    error = capsys.readouterr().err.strip()
    assert status == 2 and "ss.csv.gz: no such table; run `whittle table` first" in error
    assert not (out / "design").exists()


def test_an_unknown_block_fails(tmp_path, sizing_tables, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = cli.main(["size", "disc", "--spec", str(SPEC), "--out", str(tmp_path / "out")])
    assert status == 2 and "unknown block 'disc'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def operating_point(tmp_path, corner):
    """MN1's gm and drain current in the committed csa at a corner, through the project's runner."""
    found = kit.corners()[corner]
    spec = shared.read_spec(SPEC)
    deck = "\n".join([
        f"* csa operating point at {corner}", *kit.model_lines(found), f".temp {found.temp:g}",
        (ROOT / "cells" / "csa.spice").read_text(),
        "Vdd vdd 0 1.8", f"Iref iref 0 {spec.iref:g}", f"Vbl vbl 0 {spec.vbl:g}", "Cdet in 0 100f",
        "X1 vdd 0 in out iref vbl csa",
        ".control", "op", "let mn1_gm = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[gm]",
        "let mn1_id = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id]", "print mn1_gm mn1_id", ".endc", ".end", ""])
    log = spice.run(tmp_path, deck)
    return (float(re.search(rf"(?m)^{name} = (\S+)", log)[1]) for name in ("mn1_gm", "mn1_id"))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_predicted_gm_of_the_nmos_input_against_a_direct_op(tmp_path, corner):
    """The sized MN1's gm in design/afe.json against ngspice's .op of the committed netlist. At ss this is
    also DR-17's run through the project's runner (hsa and nomodcheck in its .spiceinit)."""
    design = json.loads((ROOT / "design" / "afe.json").read_text())
    predicted = design["operating_points"][corner]["MN1"]["gm_us"] * 1e-6
    gm, current = operating_point(tmp_path, corner)
    assert current > 0
    assert gm == pytest.approx(predicted, rel=0.25)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_predicted_core_current_against_a_direct_op(tmp_path, corner):
    """MP1 copies the reference diode at its own VDS; the core current that the sizing predicts from the
    tables' two points against the .op, tight enough to tell it from a copy of one (8 to 12 % more)."""
    design = json.loads((ROOT / "design" / "afe.json").read_text())
    predicted = design["predictions"][corner]["core_ua"] * 1e-6
    _, current = operating_point(tmp_path, corner)
    assert current == pytest.approx(predicted, rel=0.05)
    assert design["predictions"][corner]["core_copy"] < 0.96


def test_a_finger_current_read_back_at_its_own_gate(sizing_tables):
    bias = shared.load_tables(sizing_tables, {"tt": None})["tt"][shared.PMOS]
    point = bias.point(0.5, 0.3, 0.0, 0.3e-6)
    assert bias.current(0.5, 0.3, 0.0, point["VGS"]) == pytest.approx(0.3e-6, rel=1e-3)
    gate = bias.diode(0.5, 0.3e-6)
    assert bias.point(0.5, gate, 0.0, 0.3e-6)["VGS"] == pytest.approx(gate, abs=2e-3)
    # the same gate at a lower VDS carries less: the copy that MP1 makes under its cascode
    assert bias.current(0.5, 0.3, 0.0, gate) < 0.3e-6
    with pytest.raises(shared.SizeError, match="outside the table"):
        bias.current(0.5, 0.3, 0.0, 2.5)
