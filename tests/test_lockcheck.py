import numpy as np
import pytest

from txpll import lockcheck
from txpll.measure import MeasurementError

VDD = 1.8
REF_PERIOD = 10e-9


def clock(time, edges, period, rise=20e-12):
    """Clock with linear 20 ps edges whose mid-rail rising crossings are the given times."""
    edges = np.asarray(edges)
    times = np.stack([edges - rise / 2, edges + rise / 2,
                      edges + period / 2 - rise / 2, edges + period / 2 + rise / 2], axis=1).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], edges.size)
    return np.interp(time, times, levels, left=0.0, right=0.0)


def loop_run(cycles=30, phase=None, dco_per_cycle=32, code=7.5, current=5e-3):
    """A made-up locked run: ckv32 edges at REF plus a phase, 32 DCO edges a cycle."""
    step = 2e-12
    stop = (cycles + 1) * REF_PERIOD
    time = np.arange(0, stop, step)
    ref_edges = np.arange(1, cycles + 1) * REF_PERIOD + 0.3e-9
    if phase is None:
        phase = np.zeros(cycles)
    clock_edges = ref_edges + phase
    dco_edges = np.concatenate([ref_edges[index] - 50e-12 + np.arange(dco_per_cycle) * REF_PERIOD / dco_per_cycle
                                for index in range(cycles)])
    ref = clock(time, ref_edges, REF_PERIOD)
    ckv32 = clock(time, clock_edges, REF_PERIOD)
    ck_div = clock(time, dco_edges, REF_PERIOD / dco_per_cycle)
    fine = np.full_like(time, code)
    supply = np.full_like(time, current)
    return time, ref, ckv32, ck_div, fine, supply


def test_locked_run():
    phase = np.concatenate([np.linspace(60e-12, 5e-12, 9), 3e-12 * np.cos(np.arange(21) * np.pi)])
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.locked
    assert result.phase_pp == pytest.approx(6e-12, abs=0.2e-12)
    assert result.start_phase == pytest.approx(60e-12, abs=0.2e-12)
    assert result.settled_phase == pytest.approx(3e-12 / 21, abs=0.2e-12)
    assert result.start_error == pytest.approx(60e-12 - 3e-12 / 21, abs=0.3e-12)
    assert result.mean_code == pytest.approx(7.5)
    assert result.power == pytest.approx(VDD * 5e-3, rel=1e-3)
    assert result.phase_drift == pytest.approx(0, abs=0.05e-12)


def test_response_runs_from_the_start_error_to_the_settled_phase():
    phase = np.concatenate([np.linspace(40e-12, 8e-12, 9), np.full(21, -2e-12)])
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.response.size == 30
    assert result.response[0] == pytest.approx(result.start_error)
    assert result.response[0] == pytest.approx(42e-12, abs=0.3e-12)
    assert result.response[5] == pytest.approx(22e-12, abs=0.3e-12)
    assert np.mean(result.response[-21:]) == pytest.approx(0, abs=0.05e-12)


def test_late_and_early_start_keep_their_sign():
    late = lockcheck.judge(*loop_run(phase=np.full(30, 40e-12)), VDD, 20)
    early = lockcheck.judge(*loop_run(phase=np.full(30, -25e-12)), VDD, 20)
    assert late.start_phase == pytest.approx(40e-12, abs=0.2e-12)
    assert early.start_phase == pytest.approx(-25e-12, abs=0.2e-12)
    assert late.settled_phase == pytest.approx(40e-12, abs=0.2e-12)
    assert early.settled_phase == pytest.approx(-25e-12, abs=0.2e-12)


def test_start_error_is_measured_from_the_settled_phase():
    phase = np.concatenate([np.full(5, 30e-12), np.full(25, -10e-12)])
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.start_error == pytest.approx(40e-12, abs=0.3e-12)


def test_start_ratio_against_the_limit_cycle():
    phase = np.concatenate([np.full(9, -30e-12), 3e-12 * np.cos(np.arange(21) * np.pi)])
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.start_ratio == pytest.approx((30e-12 + 3e-12 / 21) / 3e-12, rel=0.02)
    steady = lockcheck.judge(*loop_run(phase=np.full(30, 5e-12)), VDD, 20)
    with pytest.raises(MeasurementError):
        steady.start_ratio


@pytest.mark.parametrize("slope", [0.4e-12, -0.4e-12])
def test_ramp_drifts_by_half_the_window_times_its_slope(slope):
    phase = -4e-12 + slope * (np.arange(30) - 20)
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.phase_drift == pytest.approx(10 * slope, abs=0.05e-12)
    assert result.phase_pp == pytest.approx(20 * abs(slope), abs=0.1e-12)


@pytest.mark.parametrize("step", [1.1e-12, -1.1e-12])
def test_drift_of_a_step_in_the_later_half(step):
    phase = np.concatenate([np.full(20, 2e-12), np.full(10, 2e-12 + step)])
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.phase_drift == pytest.approx(step, abs=0.05e-12)
    assert not result.locked


@pytest.mark.parametrize("step", [0.9e-12, -0.9e-12])
def test_drift_under_a_picosecond_keeps_lock(step):
    phase = np.concatenate([np.full(20, 2e-12), np.full(10, 2e-12 + step)])
    assert lockcheck.judge(*loop_run(phase=phase), VDD, 20).locked


def test_drift_compares_the_later_half_with_the_earlier():
    phase = np.concatenate([np.full(10, 9e-12), np.full(10, -3e-12), np.full(10, 1e-12)])
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.phase_drift == pytest.approx(4e-12, abs=0.05e-12)


def test_odd_window_fails():
    with pytest.raises(MeasurementError):
        lockcheck.judge(*loop_run(), VDD, 19)


def test_garbled_waveform_fails():
    time, ref, ckv32, ck_div, fine, supply = loop_run()
    ref[len(ref) // 2] = np.nan
    with pytest.raises(MeasurementError):
        lockcheck.judge(time, ref, ckv32, ck_div, fine, supply, VDD, 20)


def test_wide_phase_is_not_locked():
    phase = 6e-12 * np.cos(np.arange(30) * np.pi)
    result = lockcheck.judge(*loop_run(phase=phase), VDD, 20)
    assert result.phase_pp == pytest.approx(12e-12, abs=0.2e-12)
    assert not result.locked


def test_wrong_count_is_not_locked():
    result = lockcheck.judge(*loop_run(dco_per_cycle=31), VDD, 20)
    assert not result.counts_ok
    assert not result.locked


@pytest.mark.parametrize("code,locked", [(3.9, False), (4.0, True), (11.0, True), (11.2, False)])
def test_code_range(code, locked):
    assert lockcheck.judge(*loop_run(code=code), VDD, 20).locked is locked


def test_too_short_run_fails():
    with pytest.raises(MeasurementError):
        lockcheck.judge(*loop_run(cycles=10), VDD, 20)


def test_slipping_clock_fails():
    phase = np.linspace(0, 8e-9, 30)
    with pytest.raises(MeasurementError):
        lockcheck.judge(*loop_run(phase=phase), VDD, 20)


def test_deck_centre_reads_the_code_for_the_target():
    # ckv32 at 100.03125 MHz is a DCO at 3.201 GHz, 1 MHz fast; at 0.4 MHz a unit
    # that asks for 2.5 units more than the code the run held
    period = 1 / 100.03125e6
    time = np.arange(0, 120e-9, 1e-12)
    wave = clock(time, 2e-9 + np.arange(11) * period, period)
    centre = lockcheck.deck_centre(time, wave, VDD / 2, 40e-9, 5, 0.4e6, 3.2e9)
    assert centre == pytest.approx(7.5, abs=0.01)
    slow = clock(time, 2e-9 + np.arange(11) / 99.96875e6, 1 / 99.96875e6)
    assert lockcheck.deck_centre(time, slow, VDD / 2, 40e-9, 5, 0.4e6, 3.2e9) == pytest.approx(2.5, abs=0.01)


def test_deck_centre_needs_edges_and_a_gain():
    period = REF_PERIOD
    time = np.arange(0, 60e-9, 1e-12)
    wave = clock(time, 2e-9 + np.arange(5) * period, period)
    with pytest.raises(MeasurementError):
        lockcheck.deck_centre(time, wave, VDD / 2, 40e-9, 5, 0.4e6, 3.2e9)
    with pytest.raises(MeasurementError):
        lockcheck.deck_centre(time, wave, VDD / 2, 0.0, 5, 0.0, 3.2e9)
    with pytest.raises(MeasurementError):
        lockcheck.deck_centre(time, np.zeros_like(time), VDD / 2, 0.0, 5, 0.4e6, 3.2e9)


# REF step and the gear probe

def stepped_run(step, response, before=10, settled=-3e-12, buffer_delay=0.1e-9):
    """REF moved by step from edge before on; ckv32 at the settled phase, then following the given response."""
    cycles = before + len(response)
    time = np.arange(0, (cycles + 2) * REF_PERIOD, 2e-12)
    nominal = np.arange(1, cycles + 1) * REF_PERIOD + buffer_delay
    ref_edges = nominal + np.where(np.arange(cycles) >= before, step, 0.0)
    clock_edges = nominal + settled + np.concatenate([np.zeros(before), response])
    step_at = nominal[before] - buffer_delay
    return time, clock(time, ref_edges, REF_PERIOD), clock(time, clock_edges, REF_PERIOD), step_at


@pytest.mark.parametrize("step", [4e-12, -4e-12])
def test_step_response_follows_ckv32_from_the_old_grid(step):
    response = step * np.minimum(np.arange(12) / 8, 1)
    time, ref, ckv32, step_at = stepped_run(step, response)
    result = lockcheck.step_response(time, ref, ckv32, VDD, step_at, step, 10, 12)
    assert result.response == pytest.approx(response, abs=0.05e-12)
    assert result.first_judged_edge == pytest.approx(REF_PERIOD + 0.1e-9, abs=1e-12)
    assert result.last_edge == pytest.approx(22 * REF_PERIOD + 0.1e-9 + step, abs=1e-12)


def test_step_response_needs_its_edges():
    response = np.zeros(12)
    time, ref, ckv32, step_at = stepped_run(2e-12, response)
    with pytest.raises(MeasurementError):
        lockcheck.step_response(time, ref, ckv32, VDD, step_at, 2e-12, 11, 12)
    with pytest.raises(MeasurementError):
        lockcheck.step_response(time, ref, ckv32, VDD, step_at, 2e-12, 10, 13)
    with pytest.raises(MeasurementError):
        lockcheck.step_response(time, ref, ckv32, VDD, time[-1] + REF_PERIOD, 2e-12, 10, 12)


def gear_run(fine_cycles):
    """ckv32 at every REF period from 10 ns, the gear probe high in the cycles listed."""
    time = np.arange(0, 21 * REF_PERIOD, 10e-12)
    edges = np.arange(1, 21) * REF_PERIOD
    gear = np.zeros_like(time)
    for cycle in fine_cycles:
        gear[(time > edges[cycle] + 1.5e-9) & (time < edges[cycle] + REF_PERIOD + 1.5e-9)] = VDD
    return time, clock(time, edges, REF_PERIOD), gear, edges


def test_gear_held_since_its_last_rise():
    time, ckv32, gear, edges = gear_run(list(range(3, 6)) + list(range(9, 20)))
    assert lockcheck.fine_gear_since(time, ckv32, gear, VDD, edges[18]) == pytest.approx(edges[9], abs=1e-12)
    assert lockcheck.fine_gear_since(time, ckv32, gear, VDD, edges[5]) == pytest.approx(edges[3], abs=1e-12)
    assert lockcheck.fine_gear_since(time, ckv32, gear, VDD, edges[7]) is None


def test_gear_read_past_the_run_fails():
    time, ckv32, gear, edges = gear_run(range(20))
    short = time < edges[-1] + 2e-9
    with pytest.raises(MeasurementError):
        lockcheck.fine_gear_since(time[short], ckv32[short], gear[short], VDD, edges[-1])
