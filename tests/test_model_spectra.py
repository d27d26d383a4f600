import numpy as np
import pytest

from txpll.measure import MeasurementError
from txpll.model import spectra

RATE = 3.2e9
CARRIER = 3.2e9


def sine(amplitude, frequency, count=1 << 18, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / RATE + phase)


def second_order(frequencies, natural, damping):
    s = 2j * np.pi * frequencies
    omega = 2 * np.pi * natural
    return 20 * np.log10(np.abs(omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)))


# Integrated jitter

def test_white_jitter_integrates_to_its_share_of_the_band():
    white = 1e-12 * np.random.default_rng(1).standard_normal(1 << 21)
    expected = 1e-12 * np.sqrt(2 * (50e6 - 10e3) / RATE)
    assert spectra.integrated_jitter(white, RATE) == pytest.approx(expected, rel=0.03, abs=0)


def test_a_tone_counts_inside_the_band_only():
    inside = sine(2e-12, 3.1e6, 1 << 21)
    assert spectra.integrated_jitter(inside, RATE) == pytest.approx(2e-12 / np.sqrt(2), rel=0.01, abs=0)
    outside = sine(2e-12, 200e6, 1 << 21)
    assert spectra.integrated_jitter(outside, RATE) < 0.01e-12


def test_integration_refuses_a_short_record_or_bad_band():
    with pytest.raises(MeasurementError):
        spectra.integrated_jitter(np.zeros(1 << 16), RATE)
    with pytest.raises(MeasurementError):
        spectra.integrated_jitter(np.zeros(1 << 21), RATE, 60e6, 50e6)
    with pytest.raises(MeasurementError):
        spectra.integrated_jitter(np.full(1 << 21, np.nan), RATE)


# Spurs

def test_spur_level_of_a_known_tone():
    # 1 ps peak at 3.2 GHz is 0.0201 rad, a spur of -39.96 dBc
    level, where = spectra.largest_spur(sine(1e-12, 21.37e6), RATE, CARRIER, 1e6)
    assert level == pytest.approx(20 * np.log10(np.pi * CARRIER * 1e-12), abs=0.1)
    assert where == pytest.approx(21.37e6, abs=0.05e6)


@pytest.mark.parametrize("first, second", [(1e-13, 3e-13), (3e-13, 1e-13)])
def test_spur_picks_the_larger_tone_in_either_order(first, second):
    signal = sine(first, 7e6) + sine(second, 33e6, phase=1.1)
    level, where = spectra.largest_spur(signal, RATE, CARRIER, 1e6)
    larger = max(first, second)
    assert level == pytest.approx(20 * np.log10(np.pi * CARRIER * larger), abs=0.1)
    assert where == pytest.approx(7e6 if first > second else 33e6, abs=0.05e6)


def test_spur_below_the_band_is_ignored():
    signal = sine(1e-12, 0.5e6) + sine(1e-14, 10e6)
    level, _ = spectra.largest_spur(signal, RATE, CARRIER, 1e6)
    assert level == pytest.approx(20 * np.log10(np.pi * CARRIER * 1e-14), abs=0.5)


def test_spur_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        spectra.largest_spur(np.zeros(100), RATE, CARRIER, 1e6)
    with pytest.raises(MeasurementError):
        spectra.largest_spur(np.full(1 << 16, np.inf), RATE, CARRIER, 1e6)
    with pytest.raises(MeasurementError):
        spectra.largest_spur(np.zeros(1 << 12), RATE, CARRIER, 1e3)


# Transfer

def test_tone_reads_amplitude_and_phase():
    rate = 100e6
    n = np.arange(4000)
    signal = 0.7 * np.cos(2 * np.pi * 2.5e6 * n / rate - 0.4) + 0.1 * np.cos(2 * np.pi * 7.5e6 * n / rate)
    found = spectra.tone(signal, rate, 2.5e6)
    assert abs(found) == pytest.approx(0.7, rel=1e-9)
    assert np.angle(found) == pytest.approx(-0.4, abs=1e-9)
    with pytest.raises(MeasurementError):
        spectra.tone(signal, rate, 2.51e6)


@pytest.mark.parametrize("count, periods", [(8192, 459), (65536, 918)])
def test_tone_of_whole_periods_that_round_badly(count, periods):
    # rate / frequency is not a whole number here, and the record's length in
    # periods comes out a hair under the whole count
    rate = 100e6
    frequency = periods * rate / count
    signal = 0.3 * np.sin(2 * np.pi * frequency * np.arange(count) / rate)
    assert spectra.tone(signal, rate, frequency) == pytest.approx(-0.3j, abs=1e-9)
    with pytest.raises(MeasurementError):
        spectra.tone(signal[:-7], rate, frequency * 1.0001)


@pytest.mark.parametrize("damping", [0.35, 0.5, 0.9])
def test_bandwidth_and_peaking_of_a_second_order_loop(damping):
    natural = 2e6
    frequencies = np.logspace(5, 7.5, 300)
    bandwidth, peaking = spectra.bandwidth_and_peaking(frequencies, second_order(frequencies, natural, damping))
    by_hand = natural * np.sqrt(1 - 2 * damping ** 2 + np.sqrt(4 * damping ** 4 - 4 * damping ** 2 + 2))
    assert bandwidth == pytest.approx(by_hand, rel=0.005)
    if damping < 1 / np.sqrt(2):
        assert peaking == pytest.approx(-20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2)), abs=0.01)
    else:
        assert peaking == 0.0


def test_peaking_is_the_largest_gain_wherever_it_lies():
    frequencies = np.array([1e5, 1e6, 2e6, 4e6, 8e6])
    assert spectra.bandwidth_and_peaking(frequencies, [0.0, 2.0, 0.5, -1.0, -6.0])[1] == 2.0
    assert spectra.bandwidth_and_peaking(frequencies, [0.0, 0.5, 2.0, -1.0, -6.0])[1] == 2.0


def test_bandwidth_refuses_garbled_sweeps():
    frequencies = np.array([1e5, 1e6, 2e6, 4e6])
    with pytest.raises(MeasurementError):
        spectra.bandwidth_and_peaking(frequencies, [0.0, -0.5, -1.0, -2.0])
    with pytest.raises(MeasurementError):
        spectra.bandwidth_and_peaking(frequencies[::-1], [0.0, -1.0, -4.0, -8.0])
    with pytest.raises(MeasurementError):
        spectra.bandwidth_and_peaking(frequencies, [0.0, np.nan, -4.0, -8.0])
    with pytest.raises(MeasurementError):
        spectra.bandwidth_and_peaking(frequencies[:2], [0.0, -4.0])


# Agreement

def test_agreement_of_known_responses():
    step = 10e-12
    model = step * (1 - np.exp(-np.arange(40) / 8))
    assert spectra.agreement_pct(model, model, step) == 0.0
    assert spectra.agreement_pct(model, model + 1e-12, step) == pytest.approx(10.0)
    assert spectra.agreement_pct(model, model + 1e-12, -step) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        spectra.agreement_pct(model, model[:30], step)
    with pytest.raises(MeasurementError):
        spectra.agreement_pct(model, model, 0.0)


def test_agreement_running_mean():
    step = 2e-12
    model = step * np.minimum(np.arange(40) / 30, 1)
    dither = 1e-12 * (-1.0) ** np.arange(40)
    assert spectra.agreement_pct(model, model + dither, step) == pytest.approx(50.0)
    assert spectra.agreement_pct(model, model + dither, step, average=8) == pytest.approx(0.0, abs=1e-9)

    # a slower transistor ramp still shows through the mean
    slower = step * np.minimum(np.arange(40) / 60, 1)
    plain = spectra.agreement_pct(model, slower, step)
    assert spectra.agreement_pct(model, slower, step, average=8) == pytest.approx(plain, rel=0.1)
    assert plain > 10
    for average in (0, 21):
        with pytest.raises(MeasurementError):
            spectra.agreement_pct(model, model, step, average=average)
