"""`whittle table` on bad input: one line, exit status 2, nothing written; and the kit and runner it rests on."""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from whittle import kit, spice
from whittle.size import shared
from conftest import GRID, ROOT


def whittle(tmp_path, *words, environment=None):
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "whittle", "table", *words, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, env=environment or dict(os.environ))
    return done, out


@pytest.mark.parametrize("words, message", [
    (["--devices", "nfet_nokit"], "unknown device 'nfet_nokit'"),
    (["--corners", "tt,xx"], "unknown corner 'xx'; signoff/afe.limits.toml has tt, ss, ff, sf, fs"),
    (["--corners", "tt,ss,tt"], "a corner is named twice: tt,ss,tt"),
    (["--devices", "nfet_01v8,pfet_01v8,nfet_01v8"], "a device is named twice"),
    (["--vgs-step", "0.03"], "VGS step 0.03 V must lie in (0, 0.025] V"),
    (["--vds-step", "0.06"], "VDS step 0.06 V must lie in (0, 0.05] V"),
    (["--lengths", "0.1,0.5"], "lengths must lie within 0.15 to 20"),
    (["--lengths", "0.5,0.18"], "must be two or more rising values"),
    (["--lengths", "0.5,x"], "lengths '0.5,x' is not a comma-separated list of numbers"),
    (["--vsb", "0"], "VSB 0 must be two or more rising values"),
    (["--wf", "0.3"], "finger width 0.3 um is under nfet_01v8's minimum 0.42 um"),
    (["--pairs", "9"], "--pairs 9: a sigma needs 10 or more pairs"),
    (["--jobs", "0"], "--jobs 0: needs one worker or more"),
    (["--limits", "tests/cases/no_such_limits.toml"], "tests/cases/no_such_limits.toml: cannot be read"),
    (["--width", "1"], "unrecognized arguments: --width 1"),
])
def test_bad_input_is_one_line_and_writes_nothing(tmp_path, words, message):
    done, out = whittle(tmp_path, *words)
    assert done.returncode == 2
    assert done.stdout == ""
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and message in lines[0], done.stderr
    assert not out.exists()


def test_an_ngspice_error_names_the_log_and_leaves_no_table(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(ROOT / "tests/cases/broken_kit"))
    done, out = whittle(tmp_path, "--devices", "nfet_01v8", "--corners", "tt", "--pairs", "10", *GRID,
                        environment=environment)
    assert done.returncode == 2
    last = done.stderr.strip().split("\n")
    assert len(last) == 1 and "ngspice failed" in last[0] and "no_such_model" in last[0].lower(), done.stderr
    log = pathlib.Path(last[0].rsplit("see ", 1)[1])
    assert log.is_file() and log.name == "deck.log"
    assert not list(out.rglob("*.csv.gz")) and not list(out.rglob("*.csv")) and not list(out.rglob("*.png"))
    assert not list(out.glob(".stage-*"))


def test_a_limits_file_without_temperatures_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(kit.KitError, match="needs name, process and temp"):
        kit.corners(limits)
    limits.write_text("kind = \n")
    with pytest.raises(kit.KitError, match="not TOML"):
        kit.corners(limits)
    limits.write_text('kind = "analog"\n')
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\]"):
        kit.corners(limits)
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(kit.KitError, match="corner tt has vdd 'high'"):
        kit.corners(limits)


def test_corner_temperatures_and_passives_follow_the_specification():
    corners = kit.corners()
    temperatures = {name: corner.temp for name, corner in corners.items()}
    assert temperatures == {"tt": 27, "ss": 85, "ff": -40, "sf": 27, "fs": 27}
    assert {corner.vdd for corner in corners.values()} == {1.8}
    slow = "\n".join(kit.model_lines(corners["ss"]))
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow
    assert "res_high__cap_high.spice" in slow and "res_nom" not in slow
    assert ".param MC_MM_SWITCH=1" in kit.model_lines(corners["tt"], mismatch=True)
    with pytest.raises(kit.KitError, match="no section zz"):
        kit.model_lines(kit.Corner("zz", "zz", 27))


def test_a_failing_deck_raises_naming_its_log(tmp_path):
    with pytest.raises(spice.SpiceError) as error:
        spice.run(tmp_path, "* a deck with an unknown subcircuit\nx1 a 0 no_such_cell\n.op\n.end\n")
    assert str(tmp_path / "deck.log") in str(error.value)
    assert (tmp_path / ".spiceinit").read_text().split("\n")[:3] == list(spice.SPICEINIT)


def test_raw_and_column_readers_fail_on_garbled_files(tmp_path):
    spice.run(tmp_path, "* raw\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.5\nwrite out.raw\n.endc\n.end\n")
    plots = spice.read_raw(tmp_path / "out.raw")
    assert np.allclose(plots[0]["i(v1)"], [0, -0.5e-3, -1e-3])
    data = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match="the file is cut off"):
        spice.read_raw(tmp_path / "cut.raw")
    (tmp_path / "head.raw").write_bytes(data[:40])
    with pytest.raises(spice.SpiceError, match="header cut off"):
        spice.read_raw(tmp_path / "head.raw")
    (tmp_path / "rows.txt").write_text(" 1 2 3\n 1 2\n")
    with pytest.raises(spice.SpiceError, match="not rows of numbers"):
        spice.read_columns(tmp_path / "rows.txt", 2)
    (tmp_path / "rows.txt").write_text(" 1 2 3\n 1 2 x\n")
    with pytest.raises(spice.SpiceError, match="not rows of numbers"):
        spice.read_columns(tmp_path / "rows.txt", 2)
    (tmp_path / "rows.txt").write_text(" 1 2 3\n")
    with pytest.raises(spice.SpiceError, match="expected 4 columns"):
        spice.read_columns(tmp_path / "rows.txt", 3)
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_columns(tmp_path / "none.txt", 3)


def test_a_table_run_for_some_devices_keeps_the_other_fits(tmp_path, sizing_tables):
    """The specification's table command for three devices, after a run of all four, leaves the sizing a fit
    for each device it reads."""
    out = tmp_path / "tables"
    shutil.copytree(sizing_tables, out)
    before = shared.read_fits(out)
    done = subprocess.run([sys.executable, "-m", "whittle", "table", "--devices", "nfet_01v8,pfet_01v8,nfet_01v8_lvt",
                           "--corners", "tt", *GRID, "--pairs", "10", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"kept the Pelgrom fits of pfet_01v8_lvt from the last run in {out}" in done.stdout
    after = shared.read_fits(out)
    assert set(after) == set(shared.DEVICES)
    assert after["pfet_01v8_lvt"] == pytest.approx(before["pfet_01v8_lvt"], rel=1e-4)


def test_a_garbled_earlier_fit_stops_the_table_run(tmp_path):
    out = tmp_path / "tables"
    out.mkdir()
    (out / "pelgrom_geometries.csv").write_text("device,w_um\nnfet_01v8,half\n")
    done = subprocess.run([sys.executable, "-m", "whittle", "table", "--devices", "nfet_01v8", "--corners", "tt",
                           *GRID, "--pairs", "10", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and "pelgrom_geometries.csv: garbled" in lines[0], done.stderr
    assert not (out / "pelgrom.csv").exists()
