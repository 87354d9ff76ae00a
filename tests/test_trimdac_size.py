"""whittle size trimdac: the span and the unit against a hand calculation, the search, and its bad inputs."""

import json
import math
import pathlib
import re

import pytest

from test_size import TT_LIMITS, write_spec
from whittle import cli, kit, params, predict, spice
from whittle.size import shared, trimdac

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pixel_afe.toml"
DESIGN = ROOT / "design" / "afe.json"


class Flat:
    """A stand-in for a table's bias lookup: every finger at gm/ID 20 and VGS 0.9 V."""

    def point(self, length, vds, vsb, current):
        return {"GM": 20 * current, "ID": current, "VGS": 0.9}


def channel_at_ss():
    return trimdac.Channel("hand", {"ss": 15.91e-6}, {"ss": 550.9}, {"ss": 67.69e12}, {"ss": 0.5676})


def test_span_and_unit_against_a_hand_calculation():
    spec = shared.read_spec(SPEC)
    candidate = trimdac.Candidate(6, 2, 3.0, 2.0, 0.5)
    found = trimdac.evaluate(spec, candidate, "ss", Flat(), (8e-3, 1.5e-3), channel_at_ss(), 40)
    # 0.1 uA over six reference units; a code step moves the trip by 2 Iu / gm
    assert found["unit_na"] == pytest.approx(100 / 6, rel=1e-9)
    assert found["step_mv"] == pytest.approx(2 * 16.667e-9 / 15.91e-6 * 1e3, rel=1e-4)  # 2.095 mV
    # the untrimmed sigma, 550.9 e- at 67.69 mV/fC, is 5.974 mV; eight steps either side of the middle
    assert found["span_sigma"] == pytest.approx(8 * 2.0951 / 5.9740, rel=1e-3)  # 2.806
    assert found["step_e"] == pytest.approx(2.0951e-3 / (1.602177e-19 * 67.69e12), rel=1e-3)  # 193.2 e-
    # one unit of 2 x 3 x 2 um2: sqrt((20 x 8 mV um)^2 + (0.15 % um)^2) / sqrt(2 x 12 um2) = 3.266 %
    assert found["unit_sigma"] == pytest.approx(0.032661, rel=1e-3)
    # the MSB step's DNL: 8 units against 7, each bit less a fifteenth for the end-point LSB
    assert found["dnl_sigma_lsb"] == pytest.approx(0.032661 * math.sqrt(7 * (16 / 15)**2 + 8 * (14 / 15)**2), rel=1e-3)
    assert found["dnl_lsb"] == pytest.approx(3.7 * 0.12622, rel=1e-3)
    assert found["cascode_headroom_v"] == pytest.approx(0.9 - 0.5676)
    assert found["dac_power_uw"] == pytest.approx(1.8 * (0.1 + 15 * 0.1 / 6), rel=1e-9)


def test_step_sigmas_of_two_bits_by_hand():
    # 0 to 1 moves bit 0 up: 1 x (2/3)^2 + 2 x (1/3)^2; 1 to 2 trades bit 0 for bit 1: 1 x (4/3)^2 + 2 x (2/3)^2
    assert predict.dac_step_sigmas(2) == pytest.approx([math.sqrt(6) / 3, math.sqrt(24) / 3, math.sqrt(6) / 3])
    assert max(predict.dac_step_sigmas(4)) == predict.dac_step_sigmas(4)[7]
    with pytest.raises(ValueError):
        predict.dac_step_sigmas(0)


def test_trim_residual_of_the_best_sixteen_levels():
    # the least-error uniform quantizer of a Gaussian in 16 levels: step 0.3352 sigma, error 0.01154 sigma^2
    residual, clipped = predict.trim_residual(8 * 0.3352, 16)
    assert residual == pytest.approx(math.sqrt(0.01154), rel=2e-3)
    assert clipped == pytest.approx(math.erfc(8 * 0.3352 / math.sqrt(2)))
    # a narrower span clips more and leaves more; a wider one quantizes coarser
    assert predict.trim_residual(2.0, 16)[0] > residual < predict.trim_residual(3.5, 16)[0]
    with pytest.raises(ValueError):
        predict.trim_residual(0.0, 16)


def test_the_reference_comes_nearest_to_the_span():
    # 2.7 sigma of 5.974 mV at 15.91 uS over 16 is 16.04 nA: six units of 0.1 uA give 16.67 nA, four 25, eight 12.5
    design = json.loads((ROOT / "design" / "trimdac.json").read_text())
    assert design["unit"]["reference_units"] == 6
    assert design["currents_na"]["unit"] == pytest.approx(16.67, abs=0.01)


def size_trimdac(tmp_path, monkeypatch, *words, tables=None, design=DESIGN, spec=None):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    spec = spec or write_spec(tmp_path, limits=f'"{TT_LIMITS}"', span_corner='"tt"')
    return cli.main(["size", "trimdac", "--spec", str(spec), "--out", str(out), "--tables", str(tables),
                     "--design", str(design), *words]), out


def test_sizing_writes_the_dac_and_prints_each_row(tmp_path, sizing_tables, monkeypatch, capsys):
    status, out = size_trimdac(tmp_path, monkeypatch, "--bits", "4", tables=sizing_tables)
    assert status == 0, capsys.readouterr().err
    text = (out / "design" / "trimdac.json").read_text()
    design = json.loads(text)
    assert design["generator"].startswith("whittle size trimdac")
    assert text == json.dumps(design, indent=1, sort_keys=True) + "\n"
    values = params.read(out / "xschem" / "trimdac.tcl", "trimdac")
    assert values == design["sizes"]
    assert values["mu3_nf"] == 8 * values["mu0_nf"] and values["mur_nf"] % (2 * values["mu0_nf"]) == 0
    netlist = (out / "cells" / "trimdac.spice").read_text()
    assert re.search(r"(?m)^\.subckt trimdac vdd vss itrim code0 code1 code2 code3 outp outn", netlist)
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^share dac_dnl\s+<= 0\.5 LSB\s+0\.\d+\s+1\.\d+$", printed)
    assert re.search(r"(?m)^\s+sigma of each step in LSB at tt:( 0\.\d+){15}$", printed)
    assert re.search(r"(?m)^trim after trim \(e-\)\s+\d+", printed)
    assert design["predictions"]["tt"]["dnl_lsb"] <= 0.5


@pytest.mark.parametrize("words, change, message", [
    (["--bits", "0"], {}, "--bits 0: xschem/trimdac.sch draws a DAC of 4 bits"),
    (["--bits", "5"], {}, "--bits 5: xschem/trimdac.sch draws a DAC of 4 bits"),
    ([], {"design": "missing.json"}, "missing.json: no sized channel; run `whittle size afe` first"),
    ([], {"span_corner": '"xx"'}, "trim.span_corner = 'xx' is not a corner"),
    ([], {"itrim_ua": 0}, "operating.itrim_ua = 0 is not a positive number"),
    ([], {"dac_power_uw": 0.1}, "no trim DAC size keeps every share: at best"),
])
def test_bad_input_is_one_line_and_writes_nothing(tmp_path, sizing_tables, monkeypatch, capsys, words, change,
                                                  message):
    design = tmp_path / change.pop("design") if "design" in change else DESIGN
    changes = {"limits": f'"{TT_LIMITS}"', "span_corner": '"tt"', **change}
    status, out = size_trimdac(tmp_path, monkeypatch, *words, tables=sizing_tables, design=design,
                               spec=write_spec(tmp_path, **changes))
    error = capsys.readouterr().err.strip()
    assert status == 2 and len(error.splitlines()) == 1 and message in error, error
    assert not out.exists() or not any(out.rglob("*.*"))


def test_a_missing_pelgrom_row_or_design_field_stops(tmp_path, sizing_tables, monkeypatch, capsys):
    tables = tmp_path / "tables"
    tables.mkdir()
    for path in sizing_tables.iterdir():
        (tables / path.name).symlink_to(path)
    (tables / "pelgrom.csv").unlink()
    rows = (sizing_tables / "pelgrom.csv").read_text().split("\n")
    (tables / "pelgrom.csv").write_text("\n".join(row for row in rows if not row.startswith("pfet_01v8,")))
    status, out = size_trimdac(tmp_path, monkeypatch, tables=tables)
    error = capsys.readouterr().err.strip()
    assert status == 2 and "pelgrom.csv: no fit for pfet_01v8" in error and len(error.splitlines()) == 1

    design = json.loads(DESIGN.read_text())
    del design["predictions"]["tt"]["pair_gm_us"]
    broken = tmp_path / "afe.json"
    broken.write_text(json.dumps(design))
    status, out = size_trimdac(tmp_path, monkeypatch, tables=sizing_tables, design=broken)
    error = capsys.readouterr().err.strip()
    assert status == 2 and "field predictions.tt.pair_gm_us is missing" in error
    broken.write_text("{ not json")
    status, out = size_trimdac(tmp_path, monkeypatch, tables=sizing_tables, design=broken)
    assert status == 2 and "not a readable design file" in capsys.readouterr().err


def test_the_committed_parameters_follow_the_committed_design():
    design = json.loads((ROOT / "design" / "trimdac.json").read_text())
    assert trimdac.tcl(design["sizes"], "specs/pixel_afe.toml") == (ROOT / "xschem" / "trimdac.tcl").read_text()


def channel_deck(corner, code):
    """The committed disc with the committed trim DAC on its loads at one code, vth swept through in."""
    found = kit.corners()[corner]
    spec = shared.read_spec(SPEC)
    bits = [f"Vcode{bit} code{bit} 0 {1.8 if code >> bit & 1 else 0}" for bit in range(trimdac.BITS)]
    return "\n".join([f"* disc with trimdac at {corner}, code {code}", *kit.model_lines(found),
                      f".temp {found.temp:g}", (ROOT / "cells" / "disc.spice").read_text(),
                      (ROOT / "cells" / "trimdac.spice").read_text(), "Vdd vdd 0 1.8",
                      f"Idisc idisc 0 {spec.idisc:g}", f"Itrim itrim 0 {spec.itrim:g}", "Vin in 0 0.62", "Vth vth 0 0.62",
                      *bits, "X1 vdd 0 in vth out idisc load_in load_vth disc",
                      "X2 vdd 0 itrim code0 code1 code2 code3 load_vth load_in trimdac",
                      ".control", "dc Vth 0.58 0.66 0.5m", "meas dc trip when v(out)=0.9 fall=1", ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_predicted_step_against_the_disc_at_tt_and_ff(tmp_path, corner):
    """DR-26: the trip moves by 2 Iu / gm a code, as the sizing predicts, and rises with the code when outp
    feeds load_vth."""
    predicted = json.loads((ROOT / "design" / "trimdac.json").read_text())["predictions"][corner]["step_mv"] * 1e-3
    trips = []
    for code in (0, 15):
        log = spice.run(tmp_path / str(code), channel_deck(corner, code))
        trips.append(float(re.search(r"(?m)^trip\s*=\s*(\S+)", log)[1]))
    assert (trips[1] - trips[0]) / 15 == pytest.approx(predicted, rel=0.25)
