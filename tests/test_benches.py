"""The benches' own measures, run on stand-ins for afe whose figures follow from a hand calculation.

signoff re-simulates these benches on the extracted afe; what these tests hold is the arithmetic of
the decks (units, signs, the electron count, the supply power), each at one point against a hand
value, tightly enough to catch a factor of 2 or a swapped sign.
"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

from whittle import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
K_T = 1.380649e-23 * 300.15  # ngspice's default temperature, 27 C
Q = 1.602176634e-19


def run(tmp_path, bench, standin):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench tests cannot run")
    (tmp_path / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    lines = (ROOT / "benches" / bench).read_text().split("\n")
    deck = [lines[0], ".param vdd=1.8", (ROOT / "tests" / "cases" / standin).read_text()] + lines[1:]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    values = {}
    for name, value in re.findall(r"(?m)^(?:\w+\d\.)?(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            values[name.lower()] = value
    return values, done.stdout


def test_pulse_sensitivity_and_power_of_an_ideal_amplifier(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_ideal.spice")
    # 2 fC onto 10 fF: 200 mV, so 100 mV/fC; the 1 GOhm beside Cf loses under 0.1 % in the window
    assert values["sensitivity_mv_fc"] == pytest.approx(100.0, rel=0.005)
    # the only supply current is iref's: 1.8 V x 2 uA
    assert values["csa_power_uw"] == pytest.approx(1.8 * 2, rel=0.01)


def test_pulse_channel_power_and_threshold(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_ideal.spice")
    # iref and idisc both come from the supplies: 1.8 V x (2 + 0.5) uA
    assert values["power_uw"] == pytest.approx(1.8 * 2.5, rel=0.01)
    # the 0.5 fC level on 10 fF
    assert values["threshold_mv"] == pytest.approx(50.0, rel=0.005)


def test_time_over_threshold_of_a_known_discharge(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_tot.spice")
    # 50 nA drains the 10 fC pulse down to the level of 0.5 fC in (10 - 0.5) fC / 50 nA; the 1 ns of the
    # pulses and their edges move it by under 1 ns
    assert values["tot_10fc_ns"] == pytest.approx(190.0, abs=1.5)


def test_a_hit_that_never_returns_gives_no_time_over_threshold(tmp_path):
    """The ideal amplifier has no discharge, so 10 fC holds hit high to the end of the run."""
    values, log = run(tmp_path, "pulse.sp", "afe_ideal.spice")
    assert isinstance(values.get("power_uw"), float), log[-2000:]
    assert not isinstance(values.get("tot_10fc_ns"), float), log[-2000:]


def test_a_hit_that_never_rises_gives_no_time_over_threshold(tmp_path):
    values, log = run(tmp_path, "pulse.sp", "afe_dead.spice")
    assert not isinstance(values.get("tot_10fc_ns"), float), log[-2000:]
    assert not isinstance(values.get("threshold_mv"), float), log[-2000:]


def test_offset_bench_baseline_and_disc_offset_in_electrons(tmp_path):
    # the comparator's 3 ns delay shifts the two ramps' trip points by 0.36 mV each way, and their mean not
    late, _ = run(tmp_path, "offset.sp", "afe_tot.spice")
    assert abs(late["baseline_e"]) < 2 and abs(late["disc_offset_mv"]) < 0.02
    assert late["csa_power_uw"] == pytest.approx(1.8 * 2, rel=0.01)
    # 3 mV above vbl; the 50 nA drain takes 0.05 fC of the 2 fC during the 1 ns pulse, so the step per
    # electron is 1.95 fC / 10 fF over the 12,483 electrons of 2 fC, 15.6 uV. The comparator trips with vth
    # 2 mV under csa_out.
    offset, _ = run(tmp_path, "offset.sp", "afe_offset.spice")
    per_electron = 1.95e-15 / 10e-15 / (2e-15 / Q)
    assert offset["baseline_e"] == pytest.approx(3e-3 / per_electron, rel=0.01)
    assert offset["disc_offset_mv"] == pytest.approx(-2.0, abs=0.05)
    assert offset["disc_offset_e"] == pytest.approx(-2e-3 / per_electron, rel=0.02)


def test_a_dead_output_gives_no_offsets(tmp_path):
    values, log = run(tmp_path, "offset.sp", "afe_dead.spice")
    assert not isinstance(values.get("baseline_e"), float), log[-2000:]
    assert not isinstance(values.get("disc_offset_e"), float), log[-2000:]


def test_noise_enc_of_an_ideal_amplifier(tmp_path):
    values, _ = run(tmp_path, "noise.sp", "afe_ideal.spice")
    # step per electron q/Cf
    assert values["gain_uv_e"] == pytest.approx(Q / 10e-15 * 1e6, rel=0.005)
    # the resistor's noise on Cf is kT/Cf in all; above 1 kHz the single pole at 1/(2 pi R Cf) keeps
    # 1 - (2/pi) atan(1 kHz / fc) of it
    fc = 1 / (2 * math.pi * 1e9 * 10e-15)
    kept = 1 - 2 / math.pi * math.atan(1e3 / fc)
    enc = math.sqrt(K_T / 10e-15 * kept) / (Q / 10e-15)
    assert values["enc_e"] == pytest.approx(enc, rel=0.03)


def test_noise_jitter_of_a_single_pole_output(tmp_path):
    values, _ = run(tmp_path, "noise.sp", "afe_pole.spice")
    # Once the 1 ns pulse is over, one pole gives dV/dt = (V - v)/tau whatever came before, and the
    # output reaches 25 % of V = 200 mV only about 2 ns later, so the slope there is 0.75 V/tau.
    slope = 0.75 * 2e-15 / 10e-15 / 5e-9
    # the resistor's kT/Cf above 1 kHz, of which the 5 ns pole keeps fp/(fc + fp)
    fc = 1 / (2 * math.pi * 1e9 * 10e-15)
    fp = 1 / (2 * math.pi * 5e-9)
    kept = (1 - 2 / math.pi * math.atan(1e3 / fc)) * fp / (fc + fp)
    noise = math.sqrt(K_T / 10e-15 * kept)
    assert values["csa_jitter_ps"] == pytest.approx(noise / slope * 1e12, rel=0.05)


def test_a_dead_output_gives_no_sensitivity(tmp_path):
    """The output never rises: the bench prints no figure (a failed measure), never a 0 that a limit
    would judge; signoff takes a failed measure as no value."""
    values, log = run(tmp_path, "pulse.sp", "afe_dead.spice")
    assert not isinstance(values.get("sensitivity_mv_fc"), float), log[-2000:]
    assert re.search(r"(?m)^\s*sensitivity_mv_fc\s*=\s*failed", log) or "sensitivity_mv_fc" not in values


def test_a_dead_output_gives_no_enc(tmp_path):
    values, log = run(tmp_path, "noise.sp", "afe_dead.spice")
    assert not isinstance(values.get("enc_e"), float), log[-2000:]


def test_a_dead_output_gives_no_baseline(tmp_path):
    values, log = run(tmp_path, "pulse.sp", "afe_dead.spice")
    assert not isinstance(values.get("baseline_e"), float), log[-2000:]


def test_a_comparator_that_never_trips_gives_no_offset(tmp_path):
    """hit stays high for every vth of the sweep: no trip point, so no offset, while the CSA's figures stand."""
    values, log = run(tmp_path, "offset.sp", "afe_stuck.spice")
    assert abs(values["baseline_e"]) < 2, log[-2000:]
    assert not isinstance(values.get("disc_offset_e"), float), log[-2000:]
    assert not isinstance(values.get("disc_offset_mv"), float), log[-2000:]


def test_a_dead_output_gives_no_jitter(tmp_path):
    values, log = run(tmp_path, "noise.sp", "afe_dead.spice")
    assert not isinstance(values.get("csa_jitter_ps"), float), log[-2000:]


def test_disc_delay_and_power_of_a_late_comparator(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_tot.spice")
    # hit follows csa_out's crossing of the threshold through the stand-in's 3 ns line
    assert values["disc_delay_ns"] == pytest.approx(3.0, abs=0.05)
    # idisc is the only current from vdd_disc: 1.8 V x 0.5 uA
    assert values["disc_power_uw"] == pytest.approx(0.9, rel=0.01)
