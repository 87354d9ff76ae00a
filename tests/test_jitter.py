"""The jitter bench's own checks (whittle/jitter.py) on logs written here."""

import pathlib

import pytest

from whittle import cli, jitter

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "afe.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
GOOD = {"noise_static_mv": 1.9, "noise_ac_mv": 1.9, "jitter_ps": 95.0, "jitter_calc_ps": 95.0,
        "disc_noise_mv": 0.3, "disc_gain": 1e4}


def log_text(figures):
    lines = ["Circuit: * jitter", "edge                =  2.05e-05", "slope_mv_ns = 2.04e+01"]
    return "\n".join(lines + [f"{name} = {value:.9e}" for name, value in figures.items()]) + "\n"


def write_run(folder, figures_at=None):
    for corner in CORNERS:
        figures = dict(GOOD, **(figures_at or {}).get(corner, {}))
        path = folder / "spec" / "jitter" / corner / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(log_text(figures))
    return folder


def passed(check, **changed):
    return {result.check: result.passed for result in jitter.judge("tt", dict(GOOD, **changed))}[check]


def test_reads_the_figures_among_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(GOOD))
    assert jitter.read_log(path) == pytest.approx(GOOD)


@pytest.mark.parametrize("text, said", [
    ("jitter_ps = failed\n", "is not a number"),
    ("noise_static_mv = 0.000000e+00,4.881264e-01\n", "is not a number"),
    ("jitter_ps = nan\n", "not a finite number"),
    ("jitter_ps = 1.0e+02\njitter_ps = 2.0e+02\n", "printed twice"),
])
def test_a_garbled_figure_fails(tmp_path, text, said):
    path = tmp_path / "run.log"
    path.write_text(log_text({key: value for key, value in GOOD.items() if key not in text}) + text)
    with pytest.raises(jitter.JitterError, match=said):
        jitter.read_log(path)


def test_a_missing_figure_or_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text({key: value for key, value in GOOD.items() if key != "disc_gain"}))
    with pytest.raises(jitter.JitterError, match="printed no disc_gain"):
        jitter.read_log(path)
    with pytest.raises(jitter.JitterError, match="cannot be read"):
        jitter.read_log(tmp_path / "none.log")


@pytest.mark.parametrize("static, held", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_static_rms_within_ten_percent_of_noise_either_way(static, held):
    assert passed("static_noise", noise_static_mv=1.9 * static) is held


@pytest.mark.parametrize("spread, held", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_jitter_within_a_quarter_of_noise_over_slope_either_way(spread, held):
    assert passed("noise_over_slope", jitter_ps=95.0 * spread) is held


def test_the_larger_figure_may_be_either_one():
    assert passed("noise_over_slope", jitter_ps=120.0, jitter_calc_ps=100.0)
    assert passed("noise_over_slope", jitter_ps=100.0, jitter_calc_ps=120.0)
    assert not passed("noise_over_slope", jitter_ps=130.0, jitter_calc_ps=100.0)
    assert not passed("noise_over_slope", jitter_ps=100.0, jitter_calc_ps=140.0)


@pytest.mark.parametrize("noise, gain, held", [(0.3, 100, True), (0.3, 99.9, False), (0.0, 1e4, False)])
def test_disc_noise_needs_the_trip_point_and_a_noise(noise, gain, held):
    assert passed("disc_noise", disc_noise_mv=noise, disc_gain=gain) is held


def test_a_zero_reference_cannot_be_judged():
    with pytest.raises(jitter.JitterError, match="noise_ac_mv"):
        jitter.judge("tt", dict(GOOD, noise_ac_mv=0.0))


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nafe:spec:jitter   missed\n" + "".join(f"{row}   reason\n" for row in rows))
    return path


def test_a_failing_check_must_be_listed(tmp_path):
    run = write_run(tmp_path / "run", {"ss": {"jitter_ps": 300.0}})
    lines, agree = jitter.report(run, LIMITS, pending(tmp_path))
    assert not agree and any("noise_over_slope fails at ss" in line for line in lines)
    lines, agree = jitter.report(run, LIMITS, pending(tmp_path, "whittle:jitter:noise_over_slope"))
    assert agree and any("noise_over_slope is open" in line for line in lines)


def test_a_listed_check_that_passes_must_leave_the_list(tmp_path):
    run = write_run(tmp_path / "run")
    lines, agree = jitter.report(run, LIMITS, pending(tmp_path, "whittle:jitter:static_noise"))
    assert not agree and any("take whittle:jitter:static_noise off" in line for line in lines)
    assert jitter.report(run, LIMITS, pending(tmp_path))[1]


def test_a_corner_without_its_log_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "jitter" / "sf" / "run.log").unlink()
    with pytest.raises(jitter.JitterError, match="sf/run.log"):
        jitter.report(run, LIMITS, pending(tmp_path))


def test_an_unknown_listed_check_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="names no check"):
        jitter.report(write_run(tmp_path / "run"), LIMITS, pending(tmp_path, "whittle:jitter:edges"))


def test_command_status(tmp_path, capsys):
    run = write_run(tmp_path / "run", {"ff": {"noise_static_mv": 2.2}})
    arguments = ["jitter", "--run", str(run), "--limits", str(LIMITS)]
    assert cli.main(arguments + ["--pending", str(pending(tmp_path))]) == 1
    assert cli.main(arguments + ["--pending", str(pending(tmp_path, "whittle:jitter:static_noise"))]) == 0
    assert "static_noise      ff      FAIL" in capsys.readouterr().out
    assert cli.main(["jitter", "--run", str(tmp_path / "none"), "--limits", str(LIMITS)]) == 2
    assert cli.main(arguments[:3] + ["--limits", str(tmp_path / "none.toml")]) == 2
