"""The sizing's predictions against a sign-off run (whittle/predictions.py), on runs written here."""

import json
import pathlib

import pytest

from whittle import cli, kit, predictions

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "afe.limits.toml"
SPEC = ROOT / "specs" / "pixel_afe.toml"
CASE = ROOT / "tests" / "cases" / "afe_inputs.spice"
POWERS = (24.0, 25.0, 26.0, 27.0)
NOISE = {"enc_e": 150.0, "csa_jitter_ps": 90.0}
TIMING = {"disc_delay_ns": 21.0, "jitter_ps": 250.0}
STEPS = (-0.12, 0.05, 0.1, -0.02)  # the MSB step's DNL of each dac sample, LSB
ALL = tuple(kit.corners(LIMITS))
SIZES = {"mn1_l": 0.15, "mn1_nf": 2, "mp1_l": 0.5, "mp1_nf": 1}
INPUTS = {"MN1": (0.15, 2), "MP1": (0.5, 1)}


def deviation(values):
    mean = sum(values) / len(values)
    return (sum((value - mean)**2 for value in values) / (len(values) - 1))**0.5


def spread():
    mean = sum(POWERS) / len(POWERS)
    return (sum((power - mean)**2 for power in POWERS) / (len(POWERS) - 1))**0.5 / mean


@pytest.fixture(scope="module")
def gm(tmp_path_factory):
    """MN1's and MP1's gm in the case netlist at each corner, through the check's own operating point."""
    corners = kit.corners(LIMITS)
    work = tmp_path_factory.mktemp("op")
    sources = predictions.bench_sources(SPEC)
    return {corner: predictions.operating_point(work / corner, CASE, corners[corner], INPUTS, sources)
            for corner in predictions.CORNERS}


def write_run(folder, powers=POWERS, noise_at=None, steps=STEPS):
    for number, power in enumerate(powers, 1):
        path = folder / "spec" / "offset" / f"tt_sample_{number}" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"Circuit: * offset\nbaseline_e = 1.2e+02\ncsa_power_uw = {power:.9e}\n")
    for corner in predictions.CORNERS:
        for number, step in enumerate(steps, 1):
            path = folder / "spec" / "dac" / f"{corner}_sample_{number}" / "run.log"
            path.parent.mkdir(parents=True)
            path.write_text(f"Circuit: * dac\ndnl_lsb = 2.0e-01\ndnl_msb_lsb = {step:.9e}\n")
    for corner in predictions.CORNERS:
        figures = dict(NOISE, **(noise_at or {}).get(corner, {}))
        path = folder / "spec" / "noise" / corner / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in figures.items()))
        pulse = folder / "spec" / "pulse" / corner / "cells.spice"
        pulse.parent.mkdir(parents=True)
        pulse.write_text(CASE.read_text())
    for corner in ALL:
        for bench, figure in (("pulse", "disc_delay_ns"), ("jitter", "jitter_ps")):
            path = folder / "spec" / bench / corner / "run.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"{figure} = {TIMING[figure]:.9e}\n")
    return folder


def write_design(path, gm, scale=None):
    """Predictions equal to the run's figures, each times its factor in scale ({check: factor})."""
    factor = {check: 1.0 for check in predictions.CHECKS} | (scale or {})
    design = {"cells": {"csa": {"sizes": SIZES}}, "operating_points": {},
              "predictions": {corner: {"disc_delay_ns": TIMING["disc_delay_ns"] * factor["disc_delay"],
                                       "jitter_ps": TIMING["jitter_ps"] * factor["jitter"]} for corner in ALL}}
    for corner in predictions.CORNERS:
        design["predictions"][corner].update(enc_e=NOISE["enc_e"] * factor["enc"],
                                             csa_jitter_ps=NOISE["csa_jitter_ps"] * factor["csa_jitter"])
        design["operating_points"][corner] = {device: {"gm_us": found[0] * 1e6 * factor["gm"]}
                                              for device, found in gm[corner].items()}
    design["predictions"]["tt"]["power_sigma"] = spread() * factor["core_current"]
    path.write_text(json.dumps(design))
    dac = {"predictions": {corner: {"dnl_sigma_lsb": deviation(STEPS) * factor["dac_dnl"]}
                           for corner in predictions.CORNERS}}
    path.with_name("trimdac.json").write_text(json.dumps(dac))
    return path


def pending(folder, *keys):
    path = folder / "pending"
    path.write_text("".join(f"{key}  reason\n" for key in keys))
    return path


def report(tmp_path, design, listed=(), run=None):
    run = run or write_run(tmp_path / "run")
    return predictions.report(run, design, pending(tmp_path, *listed), LIMITS, SPEC, tmp_path / "work",
                              design.with_name("trimdac.json"))


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_a_prediction_within_a_quarter_of_the_extraction(ratio, passes):
    assert predictions.held("enc", "ss", 150 * ratio, 150, "e-").passed is passes


def test_a_figure_that_cannot_be_compared_fails():
    with pytest.raises(predictions.PredictionError, match="cannot be compared"):
        predictions.held("enc", "ss", 150, 0, "e-")


def test_the_input_fingers_are_found_by_model_length_and_nets():
    netlist = CASE.read_text()
    assert predictions.fingers(netlist, "sky130_fd_pr__nfet_01v8", 0.15, "in", ("xcsa_n1", "vss")) == ["x0", "x1"]
    assert predictions.fingers(netlist, "sky130_fd_pr__pfet_01v8", 0.5, "xcsa_inp", ("xcsa_p1", "vdd")) == ["x4"]
    assert predictions.fingers(netlist, "sky130_fd_pr__nfet_01v8", 0.5, "in", ("xcsa_n1", "vss")) == []


def test_the_summed_fingers_against_one_device_of_both(gm, tmp_path):
    """Two equal fingers carry twice the current and gm of one: the case's MN1 against a netlist with one."""
    single = tmp_path / "single.spice"
    finger = "X1 vss__label1xt1 in__label2xt1 "
    single.write_text(CASE.read_text().replace(finger + "xcsa_n1", finger + "vss"))
    tt, sources = kit.corners(LIMITS)["tt"], predictions.bench_sources(SPEC)
    with pytest.raises(predictions.PredictionError, match="1 fingers of MN1 found, the design has 2"):
        predictions.operating_point(tmp_path / "two", single, tt, INPUTS, sources)
    alone = predictions.operating_point(tmp_path / "one", single, tt, dict(INPUTS, MN1=(0.15, 1)), sources)
    two = gm["tt"]["MN1"]
    assert two[2] == 2 and alone["MN1"][2] == 1
    assert two[0] > 0 and two[1] > 0
    assert two[0] == pytest.approx(2 * alone["MN1"][0], rel=0.05)
    assert two[1] == pytest.approx(2 * alone["MN1"][1], rel=0.05)


def test_every_check_passes_when_the_predictions_equal_the_run(gm, tmp_path):
    lines, agree = report(tmp_path, write_design(tmp_path / "afe.json", gm))
    assert agree, "\n".join(lines)
    assert sum(line.split()[2] == "pass" for line in lines[1:] if len(line.split()) > 2 and line.split()[1] in
               ALL) == 1 + 3 + 3 + 6 + 5 + 5 + 3


@pytest.mark.parametrize("check", predictions.CHECKS)
@pytest.mark.parametrize("factor", [1.3, 0.7])
def test_a_miss_on_either_side_must_be_listed(gm, tmp_path, check, factor):
    design = write_design(tmp_path / "afe.json", gm, {check: factor})
    lines, agree = report(tmp_path, design)
    assert not agree and any(line.startswith(f"{check} fails at") for line in lines)
    lines, agree = report(tmp_path, design, [f"whittle:predict:{check}"], run=tmp_path / "run")
    assert agree and f"{check} is open (whittle:predict:{check} on {tmp_path / 'pending'})" in lines


def test_a_listed_check_that_holds_must_leave_the_list(gm, tmp_path):
    lines, agree = report(tmp_path, write_design(tmp_path / "afe.json", gm), ["whittle:predict:enc"])
    assert not agree and f"enc passes at every corner: take whittle:predict:enc off {tmp_path / 'pending'}" in lines


def test_an_unknown_listed_check_fails(gm, tmp_path):
    with pytest.raises(predictions.PredictionError, match="names no check"):
        report(tmp_path, write_design(tmp_path / "afe.json", gm), ["whittle:predict:offset_share"])


def test_a_missing_noise_figure_fails(gm, tmp_path):
    run = write_run(tmp_path / "run", noise_at={"ss": {"enc_e": float("nan")}})
    with pytest.raises(predictions.PredictionError, match="enc_e = nan is not a finite number"):
        report(tmp_path, write_design(tmp_path / "afe.json", gm), run=run)
    (run / "spec" / "noise" / "ss" / "run.log").write_text("csa_jitter_ps = 9.0e+01\n")
    with pytest.raises(predictions.PredictionError, match="printed no enc_e"):
        report(tmp_path, write_design(tmp_path / "afe.json", gm), run=run)


@pytest.mark.parametrize("bench, corner, text, words", [
    ("jitter", "sf", "jitter_ps = nan\n", "jitter_ps = nan is not a finite number"),
    ("pulse", "fs", "power_uw = 3.0e+01\n", "printed no disc_delay_ns"),
])
def test_a_missing_delay_or_jitter_figure_fails(gm, tmp_path, bench, corner, text, words):
    run = write_run(tmp_path / "run")
    (run / "spec" / bench / corner / "run.log").write_text(text)
    with pytest.raises(predictions.PredictionError, match=words):
        report(tmp_path, write_design(tmp_path / "afe.json", gm), run=run)


def test_too_few_samples_or_a_missing_or_garbled_sample_fails(gm, tmp_path):
    design = write_design(tmp_path / "afe.json", gm)
    with pytest.raises(predictions.PredictionError, match="fewer than two samples"):
        report(tmp_path, design, run=write_run(tmp_path / "one", powers=(25.0,)))
    run = write_run(tmp_path / "run")
    (run / "spec" / "offset" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(predictions.PredictionError, match="cannot be read"):
        report(tmp_path, design, run=run)
    run = write_run(tmp_path / "garbled")
    (run / "spec" / "offset" / "tt_sample_3" / "run.log").write_text("csa_power_uw = failed\n")
    with pytest.raises(predictions.PredictionError, match="csa_power_uw = failed is not a number"):
        report(tmp_path, design, run=run)


def test_a_missing_prediction_or_netlist_fails(gm, tmp_path):
    design = json.loads(write_design(tmp_path / "afe.json", gm).read_text())
    del design["predictions"]["tt"]["power_sigma"]
    (tmp_path / "afe.json").write_text(json.dumps(design))
    with pytest.raises(predictions.PredictionError, match="no predictions.tt.power_sigma"):
        report(tmp_path, tmp_path / "afe.json")
    design = json.loads(write_design(tmp_path / "afe.json", gm).read_text())
    del design["cells"]["csa"]["sizes"]["mp1_nf"]
    (tmp_path / "afe.json").write_text(json.dumps(design))
    with pytest.raises(predictions.PredictionError, match="no cells.csa.sizes.mp1_nf"):
        report(tmp_path, tmp_path / "afe.json", run=write_run(tmp_path / "run3"))
    run = write_run(tmp_path / "run2")
    (run / "spec" / "pulse" / "ff" / "cells.spice").unlink()
    with pytest.raises(predictions.PredictionError, match="cannot be read"):
        report(tmp_path, write_design(tmp_path / "afe.json", gm), run=run)


def test_the_command_prints_and_fails_on_disagreement(gm, tmp_path, capsys):
    run = write_run(tmp_path / "run")
    design = write_design(tmp_path / "afe.json", gm, {"enc": 0.7})
    arguments = ["predictions", "--run", str(run), "--design", str(design), "--dac-design",
                 str(design.with_name("trimdac.json")), "--spec", str(SPEC), "--limits", str(LIMITS), "--pending",
                 str(pending(tmp_path))]
    assert cli.main(arguments) == 1
    assert "enc fails at tt, ss, ff" in capsys.readouterr().out
    assert cli.main(arguments[:-1] + [str(pending(tmp_path, "whittle:predict:enc"))]) == 0
    assert cli.main(arguments[:2] + [str(tmp_path / "nowhere")] + arguments[3:]) == 2
    assert "fewer than two samples" in capsys.readouterr().err


def test_a_missing_or_garbled_dac_sample_fails(gm, tmp_path):
    design = write_design(tmp_path / "afe.json", gm)
    with pytest.raises(predictions.PredictionError, match="dac bench has fewer than two samples at tt"):
        report(tmp_path, design, run=write_run(tmp_path / "one", steps=(0.1,)))
    run = write_run(tmp_path / "run")
    (run / "spec" / "dac" / "ff_sample_2" / "run.log").write_text("dnl_lsb = 2.0e-01\n")
    with pytest.raises(predictions.PredictionError, match="printed no dnl_msb_lsb"):
        report(tmp_path, design, run=run)
    (design.with_name("trimdac.json")).write_text("{")
    with pytest.raises(predictions.PredictionError, match="not JSON"):
        report(tmp_path, design, run=write_run(tmp_path / "again"))


def test_the_dnl_spread_is_the_sample_sigma_of_the_msb_step(tmp_path):
    run = write_run(tmp_path / "run", steps=(0.3, -0.3))
    assert predictions.dnl_spread(run, "ss") == (pytest.approx(0.3 * 2**0.5), 2)
