import numpy as np
import pytest

from txpll import measure


def square(frequency, duty, cycles, delay=0.0, points=200):
    time = np.linspace(0, cycles / frequency, int(cycles * points) + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def sine(frequency, cycles, delay=0.0, points=400):
    time = np.linspace(0, cycles / frequency, int(cycles * points) + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))


def test_crossings_rise_and_fall_are_distinct():
    time, signal = sine(1e9, 4)
    rises = measure.crossings(time, signal, 0.9, "rise")
    falls = measure.crossings(time, signal, 0.9, "fall")
    assert np.allclose(rises[:3], [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(falls[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_frequency_known_sine():
    time, signal = sine(3.2e9, 40)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_not_halved_or_doubled():
    time, signal = square(1e8, 0.5, 20)
    value = measure.frequency(time, signal, 0.9)
    assert 0.99e8 < value < 1.01e8


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_known(duty):
    time, signal = square(1e9, duty, 10, delay=0.13e-9)
    assert measure.duty_cycle(time, signal, 0.9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_is_high_time_not_low_time():
    time, signal = square(1e9, 0.3, 10, delay=0.1e-9)
    assert measure.duty_cycle(time, signal, 0.9) < 40


def test_phase_sign_late_feedback_is_positive():
    reference = np.arange(10) * 10e-9
    late = reference + 5e-12
    early = reference - 7e-12
    assert np.allclose(measure.phase_errors(reference, late, 1e-9), 5e-12)
    assert np.allclose(measure.phase_errors(reference, early, 1e-9), -7e-12)


def test_phase_slip_is_an_error():
    reference = np.arange(10) * 10e-9
    feedback = reference + np.linspace(0, 6e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(reference, feedback, 1e-9)


def test_cycle_counts():
    reference = np.arange(5) * 10e-9 + 1e-12
    fast = np.arange(0, 50e-9, 10e-9 / 32)
    assert list(measure.cycle_counts(reference, fast)) == [32, 32, 32, 32]
    fast_short = np.arange(0, 50e-9, 10e-9 / 31)
    assert list(measure.cycle_counts(reference, fast_short))[1] in (31, 32)
    assert 31 in measure.cycle_counts(reference, fast_short)


@pytest.mark.parametrize("time,signal", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, signal, 0.5)


def test_no_edges_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.zeros_like(time), 0.9)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, np.ones_like(time), 0.9)
