"""Each prediction at one point against a hand calculation, tight enough to catch a factor of 2."""

import math

import pytest

from whittle import predict

Q = 1.602176634e-19
KT = 1.380649e-23 * 300.15


def test_mim_at_its_corners():
    # 2 fF/um2 on (2.1 + 0.15)^2 um2
    assert predict.mim(2.1, 2.1) == pytest.approx(10.125e-15)
    assert predict.mim(2.1, 2.1, "high") == pytest.approx(10.125e-15 * 1.115)
    assert predict.mim(2.1, 2.1, "low") == pytest.approx(10.125e-15 * 0.89)
    assert predict.mim_side(10.125e-15) == pytest.approx(2.1)
    with pytest.raises(ValueError):
        predict.mim(2.1, 2.1, "nokit")


def test_sensitivity_with_finite_gain():
    # 1/(10 fF + 150 fF/1000) = 98.5 mV/fC
    assert predict.sensitivity(10e-15, 150e-15, 1000) * 1e-12 == pytest.approx(98.52, rel=1e-3)


def test_open_loop_gain_of_two_cascoded_branches():
    # ro 1 MOhm and a cascode gain of 50 give 50 MOhm a side, 25 MOhm together; 300 uS of gm
    resistance = predict.cascode_resistance(1e-6, 1e-6, 50e-6)
    assert resistance == pytest.approx(50e6)
    assert predict.open_loop_gain(300e-6, resistance, resistance) == pytest.approx(7500)


def test_rise_and_slope():
    # 150 fF x 60 fF / (300 uS x 10 fF) = 3 ns; 200 mV step, 25 % crossing: 0.15 V / 3 ns
    tau = predict.rise(150e-15, 60e-15, 300e-6, 10e-15)
    assert tau == pytest.approx(3e-9)
    assert predict.slope(0.2, 0.25, tau) == pytest.approx(5e7)


def test_white_noise_is_kt_over_c_scaled():
    # with S = 4 kT gm (gamma 1): kT Ctot / (Cf Cout) = kT x 150/(10 x 60 fF)
    value = predict.white_noise(4 * KT * 300e-6, 300e-6, 150e-15, 10e-15, 60e-15)
    assert value == pytest.approx(math.sqrt(KT * 150 / (10 * 60e-15)))
    assert value * 1e3 == pytest.approx(1.017, rel=2e-3)


def test_flicker_noise_over_its_band():
    # 1e-18 A^2 at 1 Hz over (100 uS)^2 is 1e-10 V^2; ln(100) = 4.605; times Ctot/Cf = 15
    value = predict.flicker_noise(1e-18, 100e-6, 150e-15, 10e-15, 1e6, 1e8)
    assert value == pytest.approx(math.sqrt(1e-10 * math.log(100)) * 15)
    assert predict.flicker_noise(1e-18, 100e-6, 150e-15, 10e-15, 1e8, 1e6) == 0.0


def test_network_noise_of_four_weak_inversion_devices():
    # four devices of 2 q x 25 nA (3.2e-26 A^2/Hz) over 4 x 1 uS x 10 fF: sqrt(8e-7) V
    psd = 4 * 2 * Q * 25e-9
    assert predict.network_noise(psd, 1e-6, 10e-15) == pytest.approx(math.sqrt(psd / 4e-20))
    assert predict.network_noise(psd, 1e-6, 10e-15) * 1e3 == pytest.approx(0.8951, rel=2e-3)


def test_enc_jitter_and_the_sum_of_noises():
    # 1 mV over 100 mV/fC x q = 62.4 e-; 1 mV over 30 mV/ns = 33.3 ps
    assert predict.enc(1e-3, 1e14) == pytest.approx(62.42, rel=1e-3)
    assert predict.jitter(1e-3, 3e7) * 1e12 == pytest.approx(33.33, rel=1e-3)
    assert predict.output_noise(3e-3, 4e-3) == pytest.approx(5e-3)


def test_baseline_spread_of_the_network():
    # pair 7.6 mV um over 2 um = 3.8 mV; mirror 8 mV um over 4 um = 2 mV, half of it through gm; 3.93 mV
    electrons = predict.baseline_spread(7.6e-3, 4, 8e-3, 16, 0.5e-6, 1e-6, 1e14)
    assert electrons == pytest.approx(math.sqrt(3.8**2 + 1) * 1e-3 / (1e14 * Q))
    assert electrons == pytest.approx(245.2, rel=1e-3)


def test_spread_of_one_device_and_of_a_sum():
    # gm/ID 15 x 8 mV um = 0.12 um, one device 1/sqrt 2 of it on 2 um2: 0.06; Abeta adds in quadrature
    assert predict.device_spread(15, 8e-3, 0.0, 2.0) == pytest.approx(0.06)
    assert predict.device_spread(15, 8e-3, 0.12, 2.0) == pytest.approx(0.06 * math.sqrt(2))
    # a mirror's two devices on 2 and 8 um2: 0.06 and 0.03 in quadrature, 0.0671
    mirror = predict.sum_spread([(1.0, 0.06), (1.0, 0.03)])
    assert mirror == pytest.approx(0.0671, rel=1e-3)
    # one device that steers three branches of a third each counts once, not three times in quadrature
    assert predict.sum_spread([(1.0, 0.06)]) == pytest.approx(0.06)
    assert predict.sum_spread([(1 / 3, 0.06)] * 3) == pytest.approx(0.06 / math.sqrt(3))


def test_time_over_threshold_and_power():
    # 9.5 fC at 50 nA = 190 ns, plus a 4 ns rise
    assert predict.time_over_threshold(10e-15, 0.5e-15, 50e-9, 4e-9) == pytest.approx(194e-9)
    assert predict.power(1.8, [10e-6, 2e-6, 0.7e-6]) == pytest.approx(22.86e-6)


def test_offset_of_a_pair_with_a_mirror_load():
    # 13.76 mV um on 12 um2, the load's 5.48 mV um on 16 um2 at a third of the pair's gm/ID, and 50 mV of
    # ID/gm on 1.58 % um and 0.14 % um: 15.78 + 0.208 + 0.052 mV2
    sigma = predict.mirror_offset(20, 13.76e-3, 0.0158, 12, [(20 / 3, 5.48e-3, 0.0014, 16, 16)])
    assert sigma * 1e3 == pytest.approx(4.005, rel=1e-3)


def test_a_mirror_of_unequal_devices_counts_each_half():
    # 8 and 24 um2 spread as two devices of 12 um2: the pair alone at 10 um2 and 10 mV um, then 5 mV um at
    # the pair's gm/ID on (1/8 + 1/24) / 2 = 1/12 um-2
    alone = predict.mirror_offset(20, 10e-3, 0.0, 10, [])
    both = predict.mirror_offset(20, 10e-3, 0.0, 10, [(20, 5e-3, 0.0, 8, 24)])
    assert alone * 1e3 == pytest.approx(math.sqrt(10), rel=1e-6)
    assert both * 1e3 == pytest.approx(math.sqrt(10 + 25 / 12), rel=1e-6)


def test_input_capacitance_of_a_balanced_pair():
    # 26 fF to source and bulk counts half, 4 fF to the drain counts 1 + 15/(2 x 5) times
    assert predict.pair_input(30e-15, 4e-15, 15e-6, 5e-6) * 1e15 == pytest.approx(23.0)


def ramp(**changes):
    """A decision on what is a ramp of 10 mV/ns for its first tens of ns: 10 V over 1 us from 10 mV, a
    pair that stays linear (1 mA of tail), no mirror pole to speak of, 10 fF moved by 0.5 V."""
    values = dict(step_v=10.0, level_v=0.01, rise=1e-6, gm_pair=10e-6, tail=1e-3, tau_mirror=1e-12,
                  c_node=10e-15, swing=0.5)
    values.update(changes)
    return predict.decision(**values)


def test_decision_on_a_ramp_and_its_noise_over_slope():
    # gm s t^2 / 2 = C swing: sqrt(2 x 10 fF x 0.5 V / (10 uS x 10 mV/ns)) = 10 ns
    found = ramp()
    assert found.delay * 1e9 == pytest.approx(10.0, abs=0.05)
    assert found.window * 1e9 == pytest.approx(10.0, abs=0.05)
    # a ramp carries a constant offset n through the decision as n / slope, whatever the node
    assert found.slow_per_volt * 1e7 == pytest.approx(1.0, rel=0.01)
    assert ramp(c_node=1e-15).slow_per_volt * 1e7 == pytest.approx(1.0, rel=0.01)


def test_decision_gathers_noise_where_the_input_flattens():
    # 10 ns of rise through a quarter of the step: the input has flattened when the node trips, so a
    # constant offset moves the edge by more than noise over the slope at the crossing
    level, step, rise = 0.025, 0.1, 10e-9
    slope = (step - level) / rise
    fast = ramp(step_v=step, level_v=level, rise=rise, c_node=0.1e-15)
    slow = ramp(step_v=step, level_v=level, rise=rise, c_node=20e-15)
    assert fast.slow_per_volt * slope == pytest.approx(1.0, abs=0.1)
    assert slow.delay > fast.delay and slow.slow_per_volt * slope > 1.5
    # correlated noise averages over the window and gathers less than a constant one
    assert slow.csa_per_volt < slow.slow_per_volt


def test_decision_mirror_pole_and_second_stage_add_delay():
    base = ramp()
    assert ramp(tau_mirror=5e-9).delay > base.delay
    # a second stage of 0.5 uA whose device passes its threshold by n UT = 40 mV, moving 5 fF by 0.9 V
    assert ramp(second=(0.5e-6, 0.04, 5e-15, 0.9, 1.0)).delay > base.delay


def test_decision_that_never_trips_or_lies_outside_the_step():
    assert ramp(swing=1e3) is None
    # the first node stops 0.1 V past the threshold: 6 uA at most cannot move 1 nF by 0.9 V in the span
    assert ramp(second=(0.5e-6, 0.04, 1e-9, 0.9, 0.1)) is None
    with pytest.raises(ValueError):
        ramp(level_v=20.0)


def test_comparator_noise_over_its_window():
    # 5 ns integrates up to 100 MHz: 1e-14 V2/Hz gives 1e-6 V2, and 1e-8 V2 at 1 Hz from 1 MHz adds ln(100) of it
    assert predict.comparator_noise(1e-14, 1e-8, 5e-9, 1e6) * 1e3 == pytest.approx(1.0228, rel=1e-4)
    # a window of 1 us ends the band at 500 kHz, below the flicker's start: white noise alone
    assert predict.comparator_noise(1e-14, 1e-8, 1e-6, 1e6) * 1e6 == pytest.approx(70.71, rel=1e-3)
