import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txpll import spur
from txpll.measure import MeasurementError

bench_spec = importlib.util.spec_from_file_location(
    "spur_bench", Path(__file__).resolve().parent.parent / "benches/spur.py")
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)

CARRIER = 3.2e9
PERIOD = 10e-9
FIRST_EDGE = 3.1e-9
STOP = 112e-9
STEP = 2e-12


def peak(dbc):
    return 2 * 10 ** (dbc / 20)


def record(lines=(), drift=0.0, amplitude_lines=(), stop=STOP, step=STEP):
    """Differential tank record with phase lines (offset, dBc, start phase) and a frequency ramp in Hz/s."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * CARRIER * time + np.pi * drift * time ** 2
    for offset, dbc, start in lines:
        phase += peak(dbc) * np.sin(2 * np.pi * offset * time + start)
    envelope = np.ones_like(time)
    for offset, depth in amplitude_lines:
        envelope += depth * np.cos(2 * np.pi * offset * time)
    return time, 1.2 * envelope * np.sin(phase)


def clock(count=12, period=PERIOD):
    return FIRST_EDGE + period * np.arange(count)


# Known lines

def test_lines_at_half_reference_and_reference():
    time, signal = record([(50e6, -40.0, 0.3), (100e6, -52.0, 1.1)])
    found = spur.reference_spur(time, signal, clock(), 2, 8)
    assert found.reference_line_dbc == pytest.approx(-52.0, abs=0.1)
    assert found.half_line_dbc == pytest.approx(-40.0, abs=0.1)
    assert found.carrier == pytest.approx(CARRIER, rel=1e-6)
    assert found.reference == pytest.approx(100e6, rel=1e-9)


def test_lines_not_swapped_with_levels_reversed():
    time, signal = record([(50e6, -55.0, 2.0), (100e6, -43.0, 0.0)])
    found = spur.reference_spur(time, signal, clock(), 2, 8)
    assert found.reference_line_dbc == pytest.approx(-43.0, abs=0.1)
    assert found.half_line_dbc == pytest.approx(-55.0, abs=0.1)


def test_line_through_a_frequency_drift():
    # 4 MHz of carrier drift over the record, as the tail settles
    time, signal = record([(100e6, -50.0, 0.7)], drift=4e6 / STOP)
    found = spur.reference_spur(time, signal, clock(), 2, 8)
    assert found.reference_line_dbc == pytest.approx(-50.0, abs=0.2)


def test_line_at_another_offset_is_not_taken():
    time, signal = record([(150e6, -40.0, 0.0), (200e6, -40.0, 0.0)])
    found = spur.reference_spur(time, signal, clock(), 2, 8)
    assert found.reference_line_dbc < -90
    assert found.half_line_dbc < -90


def test_amplitude_modulation_is_not_phase():
    time, signal = record(amplitude_lines=[(100e6, 0.05)])
    found = spur.reference_spur(time, signal, clock(), 2, 8)
    assert found.reference_line_dbc < -90


def test_window_follows_the_clock():
    # A clock 1 % slow puts the lines at 99 MHz, which a 100 MHz window would smear
    period = PERIOD / 0.99
    time, signal = record([(0.99e8, -50.0, 0.0)])
    found = spur.reference_spur(time, signal, clock(11, period), 1, 8)
    assert found.reference == pytest.approx(0.99e8, rel=1e-9)
    assert found.reference_line_dbc == pytest.approx(-50.0, abs=0.1)


def test_sideband_of_a_known_peak():
    assert spur.sideband_dbc(0.02) == pytest.approx(-40.0, abs=1e-9)


# Broken records

def test_too_few_clock_edges_fail():
    time, signal = record()
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, clock(10), 2, 8)


def test_record_short_of_the_window_fails():
    time, signal = record(stop=90e-9)
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, clock(), 2, 8)


def test_odd_cycle_count_fails():
    time, signal = record()
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, clock(), 2, 7)


def test_glitch_fails():
    time, signal = record()
    signal[(time > 50e-9) & (time < 50.05e-9)] = 0.5
    signal[(time > 50.05e-9) & (time < 50.1e-9)] = -0.5
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, clock(), 2, 8)


def test_missing_cycle_fails():
    time, signal = record()
    signal[(time > 60e-9) & (time < 60.3e-9)] = 1.0
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, clock(), 2, 8)


def test_nan_fails():
    time, signal = record()
    signal[1000] = np.nan
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, clock(), 2, 8)


def test_stopped_clock_fails():
    time, signal = record()
    edges = clock()
    edges[6:] += PERIOD
    with pytest.raises(MeasurementError):
        spur.reference_spur(time, signal, edges, 2, 8)


def test_harmonics_near_the_carrier_fail():
    times = np.arange(200) / (2 * 1e9)
    with pytest.raises(MeasurementError):
        spur.phase_lines(times, 50e6, harmonics=16)


# Bench helpers

def test_toggling_codes_take_the_pair_around_the_centre():
    assert bench.toggling_codes(7.6) == 7
    assert bench.toggling_codes(8.2) == 8
    assert bench.toggling_codes(2.0) == 4
    assert bench.toggling_codes(11.5) == 10


def controls(low, toggling=True, stop=60e-9, step=5e-12, vdd=1.8, delay=0.4e-9):
    time = np.arange(0.0, stop, step)
    edges = FIRST_EDGE + PERIOD * np.arange(6)
    wave = {f"f{unit}": np.full_like(time, vdd if unit < low else 0.0) for unit in range(16)}
    cycle = np.floor((time - FIRST_EDGE - delay) / PERIOD)
    wave[f"f{low}"] = np.where(cycle % 2 == 1, vdd, 0.0) if toggling else np.zeros_like(time)
    return time, wave, edges


def test_control_check_gives_the_switching_delay():
    time, wave, edges = controls(7)
    delays = bench.check_controls(time, wave, edges, 7, 1.8)
    assert delays == pytest.approx(np.full(5, 0.4e-9), abs=6e-12)


def test_control_check_fails_on_a_stuck_unit():
    time, wave, edges = controls(7, toggling=False)
    with pytest.raises(MeasurementError):
        bench.check_controls(time, wave, edges, 7, 1.8)


def test_control_check_fails_on_a_moving_held_unit():
    time, wave, edges = controls(7)
    wave["f3"] = wave["f7"].copy()
    with pytest.raises(MeasurementError):
        bench.check_controls(time, wave, edges, 7, 1.8)


def fm_record(step_hz, delay=0.35e-9, stop=STOP, dt=STEP):
    """Tank record whose frequency steps by step_hz, up and down in turn, delay after each clock edge."""
    time = np.arange(0.0, stop, dt)
    cycle = np.floor((time - FIRST_EDGE - delay) / PERIOD)
    frequency = CARRIER + np.where(cycle % 2 == 0, step_hz / 2, -step_hz / 2)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * dt)))
    return time, np.sin(phase)


def test_cycle_frequencies_of_a_toggling_code():
    time, signal = fm_record(0.4e6)
    edges = spur.zero_crossings(time, signal)
    found = spur.cycle_frequencies(edges, clock(11)[2:11] + 0.35e-9)
    assert found[::2] == pytest.approx(np.full(4, CARRIER + 0.2e6), abs=2e3)
    assert found[1::2] == pytest.approx(np.full(4, CARRIER - 0.2e6), abs=2e3)
    assert bench.toggle_step(found) == pytest.approx(0.4e6, rel=0.01)


def test_half_reference_line_of_square_fm():
    time, signal = fm_record(0.4e6)
    found = spur.reference_spur(time, signal, clock(), 2, 8)
    assert found.half_line_dbc == pytest.approx(spur.fm_line_dbc(0.4e6, 50e6), abs=0.1)
    assert spur.fm_line_dbc(0.4e6, 50e6) == pytest.approx(20 * np.log10(0.4e6 / (np.pi * 50e6)), abs=1e-9)
    # a square FM of equal halves has no even lines
    assert found.reference_line_dbc < -90


def test_cycle_frequencies_short_record_fails():
    time, signal = fm_record(0.4e6, stop=60e-9)
    edges = spur.zero_crossings(time, signal)
    with pytest.raises(MeasurementError):
        spur.cycle_frequencies(edges, clock(11)[2:11] + 0.35e-9)


def test_toggle_step_needs_whole_pairs():
    with pytest.raises(MeasurementError):
        bench.toggle_step([3.2e9, 3.1996e9, 3.2e9])


def test_edge_delays_fail_on_a_doubled_edge():
    time, wave, edges = controls(7)
    glitch = (time > edges[2] + 1e-9) & (time < edges[2] + 1.2e-9)
    wave["f7"][glitch] = 1.8 - wave["f7"][glitch]
    with pytest.raises(MeasurementError):
        bench.edge_delays(time, wave["f7"], edges, 0.9)
