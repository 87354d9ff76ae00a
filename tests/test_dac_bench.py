"""The dac bench's measures, run on an ideal trimdac (tests/cases/trimdac_ideal.spice) against hand values."""

import pathlib
import re
import shutil

import pytest

from test_benches import simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT_NA = 100 / 6  # the stand-in's unit, a sixth of the bench's 100 nA
FIGURES = ("dnl_lsb", "inl_lsb", "monotonic", "lsb_na", "dnl_msb_lsb")
PORTS = ".subckt trimdac vdd vss itrim code0 code1 code2 code3 outp outn"
FALLING = (PORTS, PORTS.replace("outp outn", "outn outp"))


def run(tmp_path, standin="trimdac_ideal.spice", edits=(), deck_edits=(), fails=None):
    """Run benches/dac.sp on a stand-in through the project's runner, after edits (old, new) on the stand-in's
    text and on the deck's. With fails, the run's first error must match that pattern; without it the run must
    end without an error."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench tests cannot run")
    deck = (ROOT / "benches" / "dac.sp").read_text()
    text = (ROOT / "tests" / "cases" / standin).read_text()
    for edited, changes in ((deck, deck_edits), (text, edits)):
        for old, _ in changes:
            assert old in edited, old
    for old, new in deck_edits:
        deck = deck.replace(old, new)
    for old, new in edits:
        text = text.replace(old, new)
    title, _, body = deck.partition("\n")
    log = simulate(tmp_path, "\n".join([title, ".param vdd=1.8", text, body]), fails)
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+.\de]+)$", log)}, log


def step_error(units, code, second=0, second_code=16):
    """Edits that add units to outp at every code from code on, and second units from second_code on."""
    return [("extra_a = 0 from_a = 16", f"extra_a = {units} from_a = {code}"),
            ("extra_b = 0 from_b = 16", f"extra_b = {second} from_b = {second_code}")]


def test_an_ideal_dac_has_no_dnl_or_inl(tmp_path):
    values, log = run(tmp_path)
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-6), log[-2000:]
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["dnl_msb_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["monotonic"] == 1
    # code 15 steers all 15 units to outp, D = +15 Iu, and code 0 gives -15 Iu: the LSB is +2 Iu
    assert values["lsb_na"] == pytest.approx(2 * UNIT_NA, rel=1e-5)


@pytest.mark.parametrize("kept, dropped", [("outp", "outn"), ("outn", "outp")])
def test_each_output_counts_the_current_out_of_the_dac(tmp_path, kept, dropped):
    """With one output's sources turned into vss, D is I(outp) = c Iu alone, or -I(outn) = -(15 - c) Iu:
    either way the LSB is +Iu."""
    values, log = run(tmp_path, edits=[(f"vdd {dropped} i =", "vdd vss i =")])
    assert values["lsb_na"] == pytest.approx(UNIT_NA, rel=1e-5), log[-2000:]
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("dnl", [0.52, 0.48, -0.52, -0.48])
def test_msb_step_dnl_either_side_of_half_an_lsb(tmp_path, dnl):
    """An MSB of 8 + e units makes the 7 to 8 step 2 (1 + e) Iu and the LSB 2 (15 + e) / 15 Iu, so its DNL is
    14 e / (15 + e), and every other step's is -e / (15 + e)."""
    extra = 15 * dnl / (14 - dnl)
    values, log = run(tmp_path, edits=[("w3 = 8\n", f"w3 = {8 + extra!r}\n")])
    assert values["dnl_msb_lsb"] == pytest.approx(dnl, abs=0.01), log[-2000:]
    assert values["dnl_lsb"] == pytest.approx(abs(dnl), abs=0.01)
    assert (values["dnl_lsb"] > 0.5) == (abs(dnl) > 0.5)
    assert values["lsb_na"] == pytest.approx(2 * (15 + extra) / 15 * UNIT_NA, rel=1e-5)


@pytest.mark.parametrize("first, second, largest", [(0.4, 0.2, 5.4 / 30.6), (0.2, 0.4, 5.4 / 30.6),
                                                    (0.2, -0.4, 5.8 / 29.8), (-0.4, 0.2, 5.8 / 29.8)])
def test_the_largest_of_two_unequal_step_errors_is_reported(tmp_path, first, second, largest):
    """x units more on the 2 to 3 step and y on the 10 to 11 step: the LSB is (30 + x + y) / 15 Iu, so the
    first step's DNL is (14 x - y) / (30 + x + y), the second's (14 y - x) / (30 + x + y), and the other
    steps' -(x + y) / (30 + x + y)."""
    values, log = run(tmp_path, edits=step_error(first, 3, second, 11))
    assert values["dnl_lsb"] == pytest.approx(largest, abs=1e-4), log[-2000:]
    assert values["dnl_msb_lsb"] == pytest.approx(-(first + second) / (30 + first + second), abs=1e-4)


@pytest.mark.parametrize("code, inl", [(5, 10 * 0.6 / 30.6), (12, 11 * 0.6 / 30.6)])
def test_inl_of_one_step_error(tmp_path, code, inl):
    """0.6 units more at every code from c on: the LSB is 30.6 / 15 Iu, and the INL at code k is
    -0.6 k / 30.6 below c and 0.6 (15 - k) / 30.6 from c on, largest at k = c - 1 or k = c."""
    values, log = run(tmp_path, edits=step_error(0.6, code))
    assert values["inl_lsb"] == pytest.approx(inl, abs=1e-4), log[-2000:]
    assert values["dnl_lsb"] == pytest.approx(14 * 0.6 / 30.6, abs=1e-4)
    assert values["lsb_na"] == pytest.approx(30.6 / 15 * UNIT_NA, rel=1e-5)
    assert values["monotonic"] == 1


@pytest.mark.parametrize("edits, monotonic", [
    ([("w3 = 8\n", "w3 = 6.99\n")], 0),
    ([("w3 = 8\n", "w3 = 7.01\n")], 1),
    (step_error(-2.02, 5), 0),
    (step_error(-1.98, 5), 1),
    ([FALLING, *step_error(-2.02, 5)], 0),
    ([FALLING, *step_error(-1.98, 5)], 1),
    ([FALLING, ("w3 = 8\n", "w3 = 6.99\n")], 0)])
def test_a_step_against_the_others_is_not_monotonic(tmp_path, edits, monotonic):
    """The 7 to 8 step is 2 (w3 - 7) Iu, and the step into code 5 of a unit current x more is (2 + x) Iu: each
    turns against the other steps 0.02 Iu past its limit. Swapped outputs make the DAC falling."""
    values, log = run(tmp_path, edits=edits)
    assert values["monotonic"] == monotonic, log[-2000:]


def test_a_wholly_falling_dac_is_monotonic(tmp_path):
    values, log = run(tmp_path, edits=[FALLING])
    assert values["monotonic"] == 1, log[-2000:]
    assert values["lsb_na"] == pytest.approx(-2 * UNIT_NA, rel=1e-5)
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("old, new", [("while c < 16", "while c < 15"), ("let c = 0", "let c = 1")])
def test_a_loop_that_misses_a_code_gives_no_figure(tmp_path, old, new):
    values, log = run(tmp_path, deck_edits=[(old, new)], fails=r"divide")
    assert not set(FIGURES) & set(values), log[-2000:]


def test_an_operating_point_that_fails_gives_no_figure(tmp_path):
    """A source with no value where the code's count nears 9 stops an operating point, and the guard finds its
    code missing."""
    values, log = run(tmp_path, edits=[("Ba vdd outp i = {extra_a} * i(Vref) / 6 * (v(count) > {from_a} - 0.5)",
                                        "Ba vdd outp i = 1f * sqrt(abs(v(count) - 9) - 0.25)")],
                      fails=r"out of range for sqrt")
    assert "op simulation(s) aborted" in log and "out of range for divide" in log, log[-2000:]
    assert not set(FIGURES) & set(values), log[-2000:]


def test_a_dead_dac_gives_no_dnl_or_inl(tmp_path):
    values, log = run(tmp_path, edits=[(".param w0 = 1 w1 = 2 w2 = 4 w3 = 8", ".param w0 = 0 w1 = 0 w2 = 0 w3 = 0")],
                      fails=r"divide")
    assert not {"dnl_lsb", "inl_lsb", "dnl_msb_lsb"} & set(values), log[-2000:]


def test_a_garbled_stand_in_gives_no_figure(tmp_path):
    values, log = run(tmp_path, standin="trimdac_garbled.spice", fails=r"(?i)mal formed B source")
    assert not set(FIGURES) & set(values), log[-2000:]
