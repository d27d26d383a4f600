from dataclasses import replace

import numpy as np
import pytest

from txpll import dsm
from txpll.measure import MeasurementError
from txpll.model import figures, spectra
from txpll.model.loop import (DIVISION, LoopParameters, RandomSources, band_tank, code_frequency, dco_period_noise,
                              frequency_stepped_reference, simulate, white_period_jitter)
from txpll.tank import TankParameters

UNIT = 0.6e-15
COARSE = tuple(1.6e-15 * 2 ** bit for bit in range(9))
INDUCTANCE = 1e-9
TARGET = 3.2e9


def linear_tank(**changes):
    # Fixed part chosen so that fine code 7.5 at coarse code 0 lands on 3.2 GHz
    total = 1 / ((2 * np.pi * TARGET) ** 2 * INDUCTANCE)
    values = dict(inductance=INDUCTANCE, fixed=total - 7.5 * UNIT, coarse=COARSE, fine=(UNIT,) * 16)
    values.update(changes)
    return TankParameters(**values)


def loop(**changes):
    values = dict(tank=linear_tank(), coarse_code=0, divider_delay=0.4e-9, pd_offset=-1e-12, retime_delay=0.35e-9)
    values.update(changes)
    return LoopParameters(**values)


def unit_gain():
    """ckv32 phase moved by one unit in one reference cycle, by hand from the LC values."""
    total = 1 / ((2 * np.pi * TARGET) ** 2 * INDUCTANCE)
    return 10e-9 * UNIT / (2 * total)


# Tank and modulator in the loop

def test_dco_period_is_the_lc_period():
    run = simulate(loop(), np.zeros(40), preset_code=5.0, dither=False, open_loop=True)
    total = linear_tank().fixed + 5 * UNIT
    by_hand = 2 * np.pi * np.sqrt(1e-9 * total)
    periods = np.diff(run.dco[10 * DIVISION:]) + 10e-9 / DIVISION
    assert np.allclose(periods, by_hand, rtol=1e-12, atol=0)
    assert np.all(run.counts[5:] == 5)


# The modulator runs with the word held, since in the closed loop the fine
# gear's proportional kicks follow the phase that the quantisation moves, and
# the code-minus-word sequence is then no longer the modulator's alone
def test_modulator_noise_falls_60_db_per_decade():
    run = simulate(loop(), np.zeros(1 << 15), open_loop=True)
    quantisation = run.counts[2000:] - run.words[2000:] / 128
    assert 56 < dsm.noise_slope(quantisation) < 64

    # In the tank the same noise meets the square-root law of the LC period,
    # whose square term leaves an unshaped floor about 80 dB down, so we look
    # a decade higher than in the code
    cycle_start = np.arange(0, run.dco.size, DIVISION)
    frequency_error = np.diff((run.dco - run.dco_word)[cycle_start])
    assert 55 < dsm.noise_slope(frequency_error[2000:], 1 / 200, 1 / 20) < 64


def test_tone_at_half_and_its_removal_by_dither():
    eighth = 100e6 / 8
    levels = {}
    for dither in (False, True):
        run = simulate(loop(), np.zeros(1 << 13), preset_code=7.5, dither=dither, open_loop=True)
        levels[dither], where = spectra.largest_spur(run.dco[DIVISION * 100:], run.dco_rate, TARGET,
                                                     eighth - 0.3e6, eighth + 0.3e6)
        if not dither:
            assert where == pytest.approx(eighth, abs=0.1e6)
    assert levels[False] > -52
    assert levels[True] < levels[False] - 18


def test_mismatch_raises_a_spur_that_dwa_keeps_small():
    deviation = np.zeros(16)
    deviation[5] = 0.9 * UNIT
    tank = linear_tank(deviation=tuple(deviation))
    found = []
    for parameters in (loop(), loop(tank=tank)):
        run = simulate(parameters, np.zeros(1 << 14), preset_code=7 + 25 / 128, open_loop=True)
        found.append(spectra.largest_spur(run.dco[DIVISION * 100:], run.dco_rate, TARGET, 1e6))
    assert found[1][0] > found[0][0] + 6

    # The pointer turns by the mean count, 7 + 25/128 + 1/256 of 16 units a cycle
    assert found[1][1] == pytest.approx(100e6 * (7 + 25 / 128 + 1 / 256) / 16, abs=0.05e6)


# Closed loop

def test_loop_locks_at_the_detector_flip_point():
    run = simulate(loop(), np.zeros(3000), start_error=20e-12)
    settled = run.phase_error[1500:]
    assert abs(settled.mean()) < 0.5e-12
    assert np.ptp(settled) < 10e-12
    # A swing after the 20 ps slew, then 24 cycles in the middle gear
    assert run.fine_gear[60] and not run.fine_gear[30]
    assert np.allclose(run.clock, run.dco[::DIVISION] + 0.4e-9, atol=1e-18)


def test_phase_step_slews_as_the_gains_say():
    # A 100 ps step keeps early low, so the word climbs by KP at once and by KI
    # a cycle. With two cycles from decision to bank, the ckv32 phase after n
    # cycles is g times the sum of (KP + (m + 1) KI) for m up to n - 3.
    # The fallback to acquisition on a long run is held off for this case
    parameters = loop(gains=replace(loop().gains, fallback_run=10000))
    response = figures.phase_step_response(parameters, step=100e-12, window=50)
    kp, ki = parameters.gains.kp_fine / 8192, parameters.gains.ki_fine / 8192
    cycles = range(12, 50)
    by_hand = [unit_gain() * sum(kp + (m + 1) * ki for m in range(n - 2)) for n in cycles]
    assert sum(response[n] for n in cycles) == pytest.approx(sum(by_hand), rel=0.04, abs=0)


def test_phase_step_settles_at_the_step():
    for step in (10e-12, -10e-12):
        response = figures.phase_step_response(loop(), step=step, window=120)
        assert abs(response[0]) < 2e-12
        assert np.mean(response[80:]) == pytest.approx(step, abs=1.5e-12)


def test_fine_step_response_reports_the_gear():
    # 4 ps is corrected within the fine gear's run limit, 30 ps is not
    small, held = figures.fine_step_response(loop(), 4e-12, 20, 40)
    assert held and small.size == 40
    assert np.mean(small[30:]) == pytest.approx(4e-12, abs=1e-12)
    large, held = figures.fine_step_response(loop(), -30e-12, 20, 80)
    assert not held and np.mean(large[70:]) < -10e-12


def test_frequency_step_is_tracked_by_the_integrator():
    # REF 30 ppm fast needs 96 kHz more from the DCO, about a quarter of a unit
    run = simulate(loop(), frequency_stepped_reference(5000, 30e-6, 1500))
    before = run.words[1000:1500].mean() / 128
    after = run.words[4000:].mean() / 128
    step = 30e-6 * TARGET * 2 * (1 / ((2 * np.pi * TARGET) ** 2 * INDUCTANCE)) / (TARGET * UNIT)
    assert before - after == pytest.approx(step, rel=0.1)
    assert abs(run.phase_error[4000:].mean()) < 0.5e-12


@pytest.mark.parametrize("start", [40e-12, -40e-12])
def test_start_response_drifts_then_slews_at_the_acquisition_gain(start):
    # The bank sits at the preset's integer part, half a unit high, until the
    # logic acts, so ckv32 gains half a unit's phase a cycle. Acquisition then
    # moves the word by its 4 units against the start error.
    response = figures.start_response(loop(), start, 7.5, 80, 21)
    assert response[0] == pytest.approx(start - np.mean(response[-21:] - response[0] + start), abs=1e-15)
    assert np.diff(response[:4]) == pytest.approx(np.full(3, -0.5 * unit_gain()), rel=1e-3)
    slew = (response[10] - response[3]) / 7
    assert slew == pytest.approx(-np.sign(start) * 4 * unit_gain(), rel=0.1)
    assert abs(np.mean(response[-21:])) < 1e-18


def test_start_response_needs_a_settled_window_inside_the_run():
    for settled in (0, 80):
        with pytest.raises(MeasurementError):
            figures.start_response(loop(), 40e-12, 7.5, 80, settled)


def test_band_tank_runs_at_both_codes():
    tank = band_tank(3.2e9, 0.4e6, 8)
    assert code_frequency(tank, 0, 8) == pytest.approx(3.2e9, rel=1e-12)
    assert code_frequency(tank, 0, 11) == pytest.approx(3.2e9 - 1.2e6, rel=1e-12)
    assert code_frequency(tank, 0, 9) == pytest.approx(3.2e9 - 0.4e6, rel=1e-7)
    for bad in ((3.2e9, -0.4e6, 8), (3.2e9, 0.4e6, 14)):
        with pytest.raises(ValueError):
            band_tank(*bad)


def test_step_in_the_acquisition_gear_is_refused():
    parameters = loop(gains=replace(loop().gains, gear_run=100000))
    with pytest.raises(MeasurementError):
        figures.phase_step_response(parameters)


# Noise hooks

def test_period_jitter_of_a_known_dco_level():
    # L(f) = f0^3 sigma^2 / f^2: -100 dBc/Hz at 1 MHz on 3.2 GHz is 55.2 fs a period
    assert white_period_jitter(-100, 3.2e9) == pytest.approx(55.24e-15, rel=1e-3, abs=0)
    noise = dco_period_noise(1 << 18, RandomSources(dco_dbc=-100), 3.2e9, np.random.default_rng(3))
    assert np.std(noise) == pytest.approx(55.24e-15, rel=0.01, abs=0)


# The last case lies in the 1/f^3 region: -100 + 10.46 + 10 log10(1 + 3.1 / 0.3) dBc/Hz
@pytest.mark.parametrize("corner, offset, expected", [(0.0, 1e6, -100.0), (0.0, 0.3e6, -89.54), (1e6, 1e6, -97.0),
                                                      (3.1e6, 0.3e6, -79.0)])
def test_free_running_dco_phase_noise(corner, offset, expected):
    sources = RandomSources(dco_dbc=-100, flicker_corner=corner)
    run = simulate(loop(), np.zeros(1 << 16), sources, preset_code=7.0, dither=False, open_loop=True)
    assert spectra.phase_noise(run.dco, run.dco_rate, TARGET, offset) == pytest.approx(expected, abs=1.2)


def test_white_buffer_jitter_integrates_to_its_share_of_the_band():
    sources = RandomSources(buffer=1e-12)
    quiet = simulate(loop(), np.zeros(8192), seed=5)
    noisy = simulate(loop(), np.zeros(8192), sources, seed=5)
    added = noisy.output - quiet.output
    assert np.std(added) == pytest.approx(1e-12, rel=0.01, abs=0)
    share = np.sqrt(2 * (50e6 - 100e3) / noisy.dco_rate)
    assert spectra.integrated_jitter(added, noisy.dco_rate, 100e3) == pytest.approx(1e-12 * share, rel=0.03, abs=0)


def test_reference_jitter_lands_on_ref_edges_only():
    sources = RandomSources(reference=0.5e-12)
    quiet = simulate(loop(), np.zeros(2000), seed=7)
    noisy = simulate(loop(), np.zeros(2000), sources, seed=7)
    assert np.std(noisy.reference - quiet.reference) == pytest.approx(0.5e-12, rel=0.05, abs=0)
    assert np.array_equal(noisy.dco[:2 * DIVISION], quiet.dco[:2 * DIVISION])


def test_runs_repeat_with_a_seed():
    sources = RandomSources(dco_dbc=-100, reference=0.2e-12, divider=0.1e-12, detector=0.1e-12, buffer=0.1e-12)
    first = simulate(loop(), np.zeros(500), sources, seed=9)
    again = simulate(loop(), np.zeros(500), sources, seed=9)
    other = simulate(loop(), np.zeros(500), sources, seed=10)
    assert np.array_equal(first.output, again.output)
    assert not np.array_equal(first.output, other.output)


# Drift hold

def test_drift_hold_by_hand():
    tank = linear_tank()
    step = figures.code_frequency(tank, 0, 4.0) - figures.code_frequency(tank, 0, 4.5)
    warming, cooling = figures.drift_hold(tank, 0, -0.06e6)
    assert warming == pytest.approx(step / 0.06e6, rel=1e-9)
    assert 0.9 * warming < cooling < warming

    # A rising drift swaps the ends, so the two figures swap too
    rising = figures.drift_hold(tank, 0, 0.06e6)
    assert rising == pytest.approx((cooling, warming), rel=1e-9)
    with pytest.raises(MeasurementError):
        figures.drift_hold(tank, 0, 0.0)
