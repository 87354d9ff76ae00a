"""The Pelgrom fit against a hand calculation from the kit's own VT mismatch parameter and on synthetic pairs,
and the extraction of VT and beta from known curves."""

import math

import numpy as np
import pandas as pd
import pytest

from whittle import pelgrom

# The kit's mismatch cards (models_global.spice, sw_mm_vth0_*) give one device's delvto a sigma of
# A/sqrt(W L), A in V um. A pair's difference carries sqrt(2) times that.
KIT_SINGLE = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}  # mV um


def nfet_geometry_factor(width, length):
    """nfet_01v8 scales its mismatch term by the same geometry factors as its corner shift (models_fet.spice)."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


@pytest.fixture(scope="module")
def fitted(tables):
    summary = pd.read_csv(tables / "pelgrom.csv", comment="#").set_index("device")
    rows = pd.read_csv(tables / "pelgrom_geometries.csv", comment="#")
    return summary, rows


def test_pfet_avt_is_the_kits_parameter_for_a_pair(fitted):
    summary, _ = fitted
    avt = summary.loc["pfet_01v8", "avt_mv_um"]
    pair = math.sqrt(2) * KIT_SINGLE["pfet_01v8"]
    assert avt == pytest.approx(pair, rel=0.12)
    assert not avt == pytest.approx(KIT_SINGLE["pfet_01v8"], rel=0.12), "a single device's value is sqrt 2 lower"
    assert summary.loc["pfet_01v8", "avt_fit_rms_pct"] < 15


def test_nfet_avt_follows_the_kits_parameter_with_its_geometry_factor(fitted):
    """nfet_01v8's sigma rises above A/sqrt(WL) in small devices (4.2 times at 0.42 x 0.15 um); the same fit
    through the kit's own sigmas gives the value to hold the Monte Carlo fit to."""
    summary, rows = fitted
    mine = rows[rows.device == "nfet_01v8"]
    areas = mine.w_um * mine.l_um
    kit = [math.sqrt(2) * KIT_SINGLE["nfet_01v8"] * nfet_geometry_factor(w, l) / math.sqrt(w * l)
           for w, l in zip(mine.w_um, mine.l_um)]
    expected, _ = pelgrom.fit(kit, areas)
    assert summary.loc["nfet_01v8", "avt_mv_um"] == pytest.approx(expected, rel=0.12)
    assert not summary.loc["nfet_01v8", "avt_mv_um"] == pytest.approx(expected / math.sqrt(2), rel=0.12)
    for measured, hand in zip(mine.sigma_dvt_mv, kit):
        assert measured == pytest.approx(hand, rel=0.3)


def test_pelgrom_files_name_their_source(tables, fitted):
    summary, rows = fitted
    head = (tables / "pelgrom.csv").read_text().split("\n")[:3]
    assert head[0] == "# generator: whittle table (whittle/pelgrom.py)"
    assert "sky130A" in head[1] and "seed 11" in head[1] and head[2].startswith("# ngspice: ngspice-")
    assert list(summary.index) == ["nfet_01v8", "pfet_01v8"]
    assert set(summary.pairs) == {100} and set(summary.geometries) == {6}
    assert rows.w_um.min() == 0.42 and (rows.w_um * rows.l_um).max() == pytest.approx(30.25)
    assert (tables / "pelgrom.png").stat().st_size > 0


def test_fit_of_synthetic_pairs_with_a_known_avt():
    draw = np.random.default_rng(7)
    areas = np.array([0.063, 0.25, 1, 4, 9, 30.25])
    sigmas = [np.std(draw.normal(0, 5.0 / math.sqrt(area), 2000), ddof=1) for area in areas]
    avt, rms = pelgrom.fit(sigmas, areas)
    assert avt == pytest.approx(5.0, rel=0.03)
    assert rms < 3
    exact, none = pelgrom.fit(7.0 / np.sqrt(areas), areas)
    assert exact == pytest.approx(7.0, rel=1e-12) and none == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sigmas, areas", [([1.0], [1.0]), ([1.0, -1.0], [1.0, 2.0]), ([1.0, 2.0], [1.0]),
                                           ([1.0, 2.0], [0.0, 1.0])])
def test_a_fit_without_enough_good_data_fails(sigmas, areas):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.fit(sigmas, areas)


def ekv(gate, vt, beta, slope=1.3, thermal=0.02585):
    """A long-channel drain current in saturation from weak to strong inversion."""
    return 2 * slope * beta * thermal ** 2 * np.log1p(np.exp((gate - vt) / (2 * slope * thermal))) ** 2


def test_extract_recovers_a_threshold_shift_and_a_current_factor_ratio():
    gate = np.round(np.arange(181) * 0.01, 9)
    vt_a, beta_a = pelgrom.extract(gate, ekv(gate, 0.5, 200e-6), 1.0, 1.0)
    vt_b, beta_b = pelgrom.extract(gate, ekv(gate, 0.507, 200e-6), 1.0, 1.0)
    assert vt_b - vt_a == pytest.approx(0.007, abs=1e-4)
    assert beta_b / beta_a == pytest.approx(1, abs=1e-3)
    vt_c, beta_c = pelgrom.extract(gate, ekv(gate, 0.5, 206e-6), 1.0, 1.0)
    assert beta_c / beta_a == pytest.approx(1.03, abs=0.003)
    assert abs(vt_c - vt_a) < 0.003


def test_extract_fails_where_the_sweep_cannot_give_both():
    gate = np.round(np.arange(181) * 0.01, 9)
    with pytest.raises(pelgrom.PelgromError, match="never crosses"):
        pelgrom.extract(gate, ekv(gate, 3.0, 200e-6), 1.0, 1.0)
    with pytest.raises(pelgrom.PelgromError, match="ends before VT \\+ 0.5 V"):
        pelgrom.extract(gate, ekv(gate, 1.5, 200e-6), 1.0, 1.0)
    with pytest.raises(pelgrom.PelgromError, match="starts at or above"):
        pelgrom.extract(gate, ekv(gate, -0.5, 200e-6), 1.0, 1.0)
    with pytest.raises(pelgrom.PelgromError, match="must rise"):
        pelgrom.extract(gate[::-1], ekv(gate, 0.5, 200e-6)[::-1], 1.0, 1.0)
