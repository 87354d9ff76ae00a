"""The benches' own measures, run on stand-ins for afe whose figures follow from a hand calculation.

signoff re-simulates these benches on the extracted afe; what these tests hold is the arithmetic of
the decks (units, signs, the electron count, the supply power), each at one point against a hand
value, tightly enough to catch a factor of 2 or a swapped sign.
"""

import math
import pathlib
import re
import shutil

import numpy
import pytest

from whittle import jitter, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
K_T = 1.380649e-23 * 300.15  # ngspice's default temperature, 27 C
Q = 1.602176634e-19


def run(tmp_path, bench, standin, seed=None, edit=("", ""), fails=None):
    """Run a bench on a stand-in through the project's runner; seed as signoff gives it, and edit (old, new)
    on the stand-in's text. For a stand-in built to leave a figure unmeasured, fails is a pattern that the
    run's first error must match; without it the run must end without an error."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench tests cannot run")
    lines = (ROOT / "benches" / bench).read_text().split("\n")
    seeded = [] if seed is None else [f".option seed={seed}"]
    text = (ROOT / "tests" / "cases" / standin).read_text()
    assert edit[0] in text
    deck = "\n".join([lines[0], ".param vdd=1.8", *seeded, text.replace(*edit)] + lines[1:])
    log = simulate(tmp_path, deck, fails)
    values = {}
    for name, value in re.findall(r"(?m)^(?:\w+\d\.)?(\w+)\s*=\s*(\S+)", log):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            values[name.lower()] = value
    return values, log


def simulate(tmp_path, deck, fails=None):
    """The log of a deck run through the project's runner; with fails, the run's first error must match that
    pattern, and without it the run must end without an error."""
    if fails is None:
        return spice.run(tmp_path, deck)
    with pytest.raises(spice.SpiceError) as error:
        spice.run(tmp_path, deck)
    reason = str(error.value).rpartition("; see ")[0]
    assert re.search(fails, reason), reason
    return error.value.log.read_text()


def test_pulse_sensitivity_and_power_of_an_ideal_amplifier(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_ideal.spice", fails=r"measure\s+hit_fall\b")
    # 2 fC onto 10 fF: 200 mV, so 100 mV/fC; the 1 GOhm beside Cf loses under 0.1 % in the window
    assert values["sensitivity_mv_fc"] == pytest.approx(100.0, rel=0.005)
    # the only supply current is iref's: 1.8 V x 2 uA
    assert values["csa_power_uw"] == pytest.approx(1.8 * 2, rel=0.01)


def test_pulse_channel_power_and_threshold(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_ideal.spice", fails=r"measure\s+hit_fall\b")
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
    values, log = run(tmp_path, "pulse.sp", "afe_ideal.spice", fails=r"measure\s+hit_fall\b")
    assert isinstance(values.get("power_uw"), float), log[-2000:]
    assert not isinstance(values.get("tot_10fc_ns"), float), log[-2000:]


def test_a_hit_that_never_rises_gives_no_time_over_threshold(tmp_path):
    values, log = run(tmp_path, "pulse.sp", "afe_dead.spice", fails=r"measure\s+t_rise\b")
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


def test_offset_bench_untrimmed_threshold_in_electrons(tmp_path):
    values, _ = run(tmp_path, "offset.sp", "afe_offset.spice")
    # 3 mV of baseline and a trip 2 mV above vth leave the threshold 1 mV high, at 15.6 uV per electron
    per_electron = 1.95e-15 / 10e-15 / (2e-15 / Q)
    assert values["threshold_e"] == pytest.approx(1e-3 / per_electron, rel=0.02)
    # the sum of the two printed figures, to the last digit that ngspice prints
    assert values["threshold_e"] == pytest.approx(values["baseline_e"] + values["disc_offset_e"], abs=1e-3)


@pytest.mark.parametrize("standin, fails", [("afe_dead.spice", r"measure\s+t_rise\b"),
                                            ("afe_stuck.spice", r"measure\s+t_falls\b")])
def test_a_missing_part_gives_no_threshold(tmp_path, standin, fails):
    """A dead output leaves no baseline, and a comparator that never trips no offset: either way no sum."""
    values, log = run(tmp_path, "offset.sp", standin, fails=fails)
    assert not isinstance(values.get("threshold_e"), float), log[-2000:]


def test_a_dead_output_gives_no_offsets(tmp_path):
    values, log = run(tmp_path, "offset.sp", "afe_dead.spice", fails=r"measure\s+t_rise\b")
    assert not isinstance(values.get("baseline_e"), float), log[-2000:]
    assert not isinstance(values.get("disc_offset_e"), float), log[-2000:]


def test_one_hit_for_each_charge_of_a_clean_discharge(tmp_path):
    values, _ = run(tmp_path, "hits.sp", "afe_tot.spice")
    assert [values[f"hits_{charge}fc"] for charge in (10, 20, 40)] == [1, 1, 1]
    # the 0.5 fC level: the 50 nA drain takes 0.05 fC of the 1 ns pulse, so 0.45 fC stays on 10 fF
    assert values["threshold_mv"] == pytest.approx(45.0, abs=0.5)
    # when hit falls, 3 ns after the crossing on the 5 mV/ns discharge, csa_out is at most 30 mV up
    assert all(values[f"rebound_{charge}fc_mv"] < 31 for charge in (10, 20, 40))


def test_a_rebound_just_past_the_threshold_gives_a_second_hit(tmp_path):
    values, _ = run(tmp_path, "hits.sp", "afe_rebound.spice")
    # the echo of 4 % of core's swing: 39.8 mV after 10 fC, 5 mV under the 45 mV threshold, and 48 mV after
    # 20 and 40 fC, whose core is held at vdd, 3 mV over it
    assert [values[f"hits_{charge}fc"] for charge in (10, 20, 40)] == [1, 2, 2]
    assert values["rebound_10fc_mv"] == pytest.approx(0.04 * 995, abs=0.3)
    assert values["rebound_20fc_mv"] == pytest.approx(0.04 * 1200, abs=0.3)


@pytest.mark.parametrize("first, second", [("0.04", "0.03"), ("0.03", "0.04")])
def test_the_rebound_is_the_higher_echo_in_either_order(tmp_path, first, second):
    edit = ("0.04 * (v(first) - v(vbl)) + 0.03 * (v(second)", f"{first} * (v(first) - v(vbl)) + {second} * (v(second)")
    values, _ = run(tmp_path, "hits.sp", "afe_rebound.spice", edit=edit)
    assert values["rebound_10fc_mv"] == pytest.approx(0.04 * 995, abs=0.3)


@pytest.mark.parametrize("standin, fails", [("afe_ideal.spice", r"measure\s+first_fall\b"),
                                            ("afe_dead.spice", r"measure\s+first_rise\b")])
def test_a_hit_that_never_falls_or_never_rises_gives_no_count(tmp_path, standin, fails):
    values, log = run(tmp_path, "hits.sp", standin, fails=fails)
    assert not any(isinstance(values.get(f"hits_{charge}fc"), float) for charge in (10, 20, 40)), log[-2000:]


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
    values, log = run(tmp_path, "pulse.sp", "afe_dead.spice", fails=r"measure\s+t_rise\b")
    assert not isinstance(values.get("sensitivity_mv_fc"), float), log[-2000:]
    assert re.search(r"(?m)^\s*sensitivity_mv_fc\s*=\s*failed", log) or "sensitivity_mv_fc" not in values


def test_a_dead_output_gives_no_enc(tmp_path):
    values, log = run(tmp_path, "noise.sp", "afe_dead.spice", fails=r"measure\s+t_rise\b")
    assert not isinstance(values.get("enc_e"), float), log[-2000:]


def test_a_dead_output_gives_no_baseline(tmp_path):
    values, log = run(tmp_path, "pulse.sp", "afe_dead.spice", fails=r"measure\s+t_rise\b")
    assert not isinstance(values.get("baseline_e"), float), log[-2000:]


def test_a_comparator_that_never_trips_gives_no_offset(tmp_path):
    """hit stays high for every vth of the sweep: no trip point, so no offset, while the CSA's figures stand."""
    values, log = run(tmp_path, "offset.sp", "afe_stuck.spice", fails=r"measure\s+t_falls\b")
    assert abs(values["baseline_e"]) < 2, log[-2000:]
    assert not isinstance(values.get("disc_offset_e"), float), log[-2000:]
    assert not isinstance(values.get("disc_offset_mv"), float), log[-2000:]


def test_a_dead_output_gives_no_jitter(tmp_path):
    values, log = run(tmp_path, "noise.sp", "afe_dead.spice", fails=r"measure\s+t_rise\b")
    assert not isinstance(values.get("csa_jitter_ps"), float), log[-2000:]


def test_disc_delay_and_power_of_a_late_comparator(tmp_path):
    values, _ = run(tmp_path, "pulse.sp", "afe_tot.spice")
    # hit follows csa_out's crossing of the threshold through the stand-in's 3 ns line
    assert values["disc_delay_ns"] == pytest.approx(3.0, abs=0.05)
    # idisc is the only current from vdd_disc: 1.8 V x 0.5 uA
    assert values["disc_power_uw"] == pytest.approx(0.9, rel=0.01)


# The jitter bench on its stand-in (tests/cases/afe_noisy.spice), whose noises are two resistors'.
DOF = 560
CORNER, POLE = 1 / (2 * math.pi * 50e-9), 1 / (2 * math.pi * 40e-9)


@pytest.fixture(scope="module")
def noisy(tmp_path_factory):
    return run(tmp_path_factory.mktemp("noisy"), "jitter.sp", "afe_noisy.spice", seed=1)


def lorentzians(a, b, low, high):
    """The integral from low to high of 1 / ((1 + (f/a)^2) (1 + (f/b)^2)) df, by partial fractions."""
    return a * a * b * b / (b * b - a * a) * ((math.atan(high / a) - math.atan(low / a)) / a
                                              - (math.atan(high / b) - math.atan(low / b)) / b)


def test_jitter_bench_step_and_static_length_of_the_stand_in(noisy):
    values, log = noisy
    # csa_out's response to Vcn rises through 1/(2 pi 50 ns) and falls past the 40 ns pole to half its peak
    # power at 8.6 MHz, whose .noise point below is 7.94 MHz; 1/(8 x 7.94 MHz) = 15.7 ns, past the longest step
    assert values["csa_band_mhz"] == pytest.approx(7.943, abs=0.01), log[-2000:]
    assert values["step_ns"] == 10
    # the statistical band of the two Lorentzians up to 1/(2 step), (integral S)^2 / integral S^2
    frequency = numpy.geomspace(1e3, 0.5 / (values["step_ns"] * 1e-9), 200001)
    density = 1 / ((1 + (frequency / CORNER) ** 2) * (1 + (frequency / POLE) ** 2))
    band = lorentzians(CORNER, POLE, 1e3, frequency[-1]) ** 2 / numpy.trapezoid(density ** 2, frequency)
    assert values["noise_band_mhz"] == pytest.approx(band * 1e-6, rel=0.01)
    assert values["static_us"] == pytest.approx(DOF / (2 * values["noise_band_mhz"]), rel=1e-6)


def test_jitter_bench_csa_noise_of_the_stand_in(noisy):
    values, log = noisy
    # 5 MOhm's current noise on Rf || Cf, 4kT Rf up to 1/(2 pi 50 ns), then the 40 ns pole, over the band
    # of the static case
    static_band = (1 / (values["static_us"] * 1e-6), 1 / (2 * values["step_ns"] * 1e-9))
    noise = math.sqrt(4 * K_T * 5e6 * lorentzians(CORNER, POLE, *static_band))
    assert values["noise_ac_mv"] == pytest.approx(noise * 1e3, rel=0.03), log[-2000:]
    assert values["noise_static_mv"] == pytest.approx(values["noise_ac_mv"], rel=0.10)


def test_jitter_bench_disc_noise_of_the_stand_in(noisy):
    values, _ = noisy
    # 1 uA steered into 40 fF beside 1 MOhm from 0.9 - 1 V reaches 0.9 V after 40 ns x ln 2
    assert values["disc_delay_ns"] == pytest.approx(40 * math.log(2), abs=0.3)
    # 4kT x 1 MOhm referred to vth, white, over the band 1/(2 delay); the bench's 20 points a decade put
    # the band's edge between two of them
    window = 1 / (2 * values["disc_delay_ns"] * 1e-9)
    assert values["disc_noise_mv"] == pytest.approx(math.sqrt(4 * K_T * 1e6 * (window - 1e3)) * 1e3, rel=0.05)
    # 1 uA over 2 mV into 1 MOhm, then 9 V/V from the output's 0.1 V tanh, less the tanh's slope at 0.6 V
    assert values["disc_gain"] == pytest.approx(500 * 9 * (1 - (0.6 / 0.9 - 1) ** 2), rel=0.02)


def test_jitter_bench_slope_and_the_calculated_jitter(noisy):
    values, _ = noisy
    # 0.5 fC and 2 fC as 1 ns current pulses into Cf, 50 ns decay then the 40 ns pole: the level is the
    # 0.5 fC peak, the slope that of 2 fC where it crosses the level
    tick = 5e-12
    time = numpy.arange(0, 100e-9, tick)
    per_charge = (numpy.exp(-time / 50e-9) - numpy.exp(-time / 40e-9)) * 50 / 10 / 10e-15
    per_coulomb = numpy.convolve(numpy.where(time < 1e-9, 1 / 1e-9, 0.0), per_charge)[:time.size] * tick
    level = 0.5e-15 * per_coulomb.max()
    crossing = numpy.argmax(2e-15 * per_coulomb > level)
    slope = 2e-15 * (per_coulomb[crossing + 1] - per_coulomb[crossing - 1]) / (2 * tick)
    assert values["slope_mv_ns"] == pytest.approx(slope * 1e-6, rel=0.02)
    calc = math.hypot(values["noise_ac_mv"], values["disc_noise_mv"]) / values["slope_mv_ns"] * 1e3
    assert values["jitter_calc_ps"] == pytest.approx(calc, rel=1e-6)
    assert values["disc_jitter_ps"] == pytest.approx(values["disc_noise_mv"] / values["slope_mv_ns"] * 1e3, rel=1e-6)


def test_jitter_bench_checks_hold_on_the_stand_in(noisy):
    """Its comparator decides within a few millivolts, so the spread follows noise over slope."""
    values, log = noisy
    results = jitter.judge("stand-in", {name: values[name] for name in jitter.FIGURES})
    assert all(result.passed for result in results), [result.text for result in results]


def test_jitter_bench_repeats_under_one_seed(noisy, tmp_path):
    (tmp_path / "again").mkdir()
    (tmp_path / "other").mkdir()
    again, _ = run(tmp_path / "again", "jitter.sp", "afe_noisy.spice", seed=1)
    other, _ = run(tmp_path / "other", "jitter.sp", "afe_noisy.spice", seed=2)
    assert again["jitter_ps"] == noisy[0]["jitter_ps"]
    assert other["jitter_ps"] != noisy[0]["jitter_ps"]


def test_jitter_bench_step_follows_the_band(tmp_path):
    """A pole of 6.5 ohm x 1 nF puts csa_out's band on the .noise point of 28.18 MHz, under
    1/(8 x 4 ns) = 31.25 MHz, and one of 6 ohm on the point past it, 31.62 MHz: the step falls from 4 ns
    to the next one, 3.125 ns."""
    steps = {}
    for ohms, band in (("6.5", 28.18), ("6", 31.62)):
        (tmp_path / ohms).mkdir()
        values, log = run(tmp_path / ohms, "jitter.sp", "afe_noisy.spice", seed=1, edit=("pole 40\n", f"pole {ohms}\n"))
        assert values["csa_band_mhz"] == pytest.approx(band, abs=0.01), log[-2000:]
        assert isinstance(values.get("jitter_ps"), float), log[-2000:]
        steps[ohms] = values["step_ns"]
    assert steps == {"6.5": 4, "6": 3.125}


@pytest.mark.parametrize("ohms, band, held, fails", [("2.6", 63.10, False, r"step_held"), ("3", 56.23, True, None)])
def test_jitter_bench_refuses_a_band_past_the_shortest_step(tmp_path, ohms, band, held, fails):
    """The shortest step, 2 ns, holds a band up to 1/(8 x 2 ns) = 62.5 MHz. A pole of 2.6 ohm x 1 nF puts
    csa_out's band on the .noise point just past it, and one of 3 ohm on the point below it."""
    values, log = run(tmp_path, "jitter.sp", "afe_noisy.spice", seed=1, edit=("pole 40\n", f"pole {ohms}\n"),
                      fails=fails)
    assert values["csa_band_mhz"] == pytest.approx(band, abs=0.01), log[-2000:]
    assert values["step_ns"] == 2
    assert isinstance(values.get("jitter_ps"), float) is held, log[-2000:]


def test_a_pulse_without_an_edge_gives_no_channel_jitter(tmp_path):
    """hit goes dead 10 us into each transient, so the later pulses of the train find no edge."""
    values, log = run(tmp_path, "jitter.sp", "afe_noisy.spice", seed=1,
                      edit=("Bhit hit vss v = v(vdd_disc)", "Bhit hit vss v = (time < 10u) * v(vdd_disc)"),
                      fails=r"measure\s+edge\b")
    assert isinstance(values.get("noise_static_mv"), float), log[-2000:]
    assert not isinstance(values.get("jitter_ps"), float), log[-2000:]


def test_a_dead_output_gives_no_channel_jitter(tmp_path):
    values, log = run(tmp_path, "jitter.sp", "afe_dead.spice", seed=1, fails=r"measure\s+t_cross\b")
    assert not isinstance(values.get("jitter_ps"), float), log[-2000:]
    assert not isinstance(values.get("jitter_calc_ps"), float), log[-2000:]
