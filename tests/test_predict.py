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
    # 13.76 mV um on 12 um2, the load's 5.48 mV um on 16 um2 at a third of the pair's gm, and 50 mV of
    # ID/gm on 1.58 % um and 0.14 % um: 15.78 + 0.208 + 0.052 mV2
    sigma = predict.pair_offset(13.76e-3, 12, 5.48e-3, 16, 15e-6, 5e-6, 0.0158, 0.0014, 0.05)
    assert sigma * 1e3 == pytest.approx(4.005, rel=1e-3)


def test_input_capacitance_of_a_balanced_pair():
    # 26 fF to source and bulk counts half, 4 fF to the drain counts 1 + 15/(2 x 5) times
    assert predict.pair_input(30e-15, 4e-15, 15e-6, 5e-6) * 1e15 == pytest.approx(23.0)


def test_steering_past_the_linear_range_and_inside_it():
    # 1.5 uA of tail, 15 uS, 30 mV/ns: the linear range 0.1 V lasts 3.33 ns and gathers 2.5 fC of the 6 fC
    # that 10 fF needs at 0.6 V; the other 3.5 fC come at 1.5 uA in 2.33 ns
    delay, window = predict.steering(15e-6, 1.5e-6, 10e-15, 0.6, 3e7)
    assert delay * 1e9 == pytest.approx(5.667, rel=1e-3)
    assert window * 1e9 == pytest.approx(3.333, rel=1e-3)
    # 0.5 fC is reached inside the linear range: sqrt(2 x 0.5 fC / (15 uS x 30 mV/ns)) = 1.49 ns
    delay, window = predict.steering(15e-6, 1.5e-6, 1e-15, 0.5, 3e7)
    assert delay == window and delay * 1e9 == pytest.approx(1.491, rel=1e-3)


def test_comparator_noise_over_its_window():
    # 5 ns integrates up to 100 MHz: 1e-14 V2/Hz gives 1e-6 V2, and 1e-8 V2 at 1 Hz from 1 MHz adds ln(100) of it
    assert predict.comparator_noise(1e-14, 1e-8, 5e-9, 1e6) * 1e3 == pytest.approx(1.0228, rel=1e-4)
    # a window of 1 us ends the band at 500 kHz, below the flicker's start: white noise alone
    assert predict.comparator_noise(1e-14, 1e-8, 1e-6, 1e6) * 1e6 == pytest.approx(70.71, rel=1e-3)
