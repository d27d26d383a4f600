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


# Edges for the replay and the in-loop gain

def held_levels(time, edges, values, delay):
    """A waveform that takes values[n] delay after edge n and holds it to the next."""
    place = np.searchsorted(edges + delay, time, side="right") - 1
    return np.where(place >= 0, np.asarray(values, dtype=float)[np.maximum(place, 0)], 0.0)


def edge_run(phases, decisions, counts, step=0.0, step_from=None):
    """REF every period from 10.1 ns, stepped by step from edge step_from on; ckv32 at the given
    phases against the unstepped REF; the detector's output and the fine count set after each edge."""
    cycles = len(phases)
    time = np.arange(0, (cycles + 2) * REF_PERIOD, 2e-12)
    nominal = np.arange(1, cycles + 1) * REF_PERIOD + 0.1e-9
    ref_edges = nominal + (np.where(np.arange(cycles) >= step_from, step, 0.0) if step_from is not None else 0.0)
    clock_edges = nominal + np.asarray(phases)
    early = VDD * held_levels(time, clock_edges, decisions, 0.3e-9)
    fine = held_levels(time, clock_edges, counts, 0.35e-9)
    step_at = nominal[step_from] - 0.1e-9 if step_from is not None else None
    return time, clock(time, ref_edges, REF_PERIOD), clock(time, clock_edges, REF_PERIOD), early, fine, step_at


@pytest.mark.parametrize("step", [4e-12, -4e-12])
def test_loop_edges_from_the_release_with_the_step(step):
    rng = np.random.default_rng(4)
    phases = rng.normal(-9e-12, 1e-12, 16)
    decisions = rng.integers(0, 2, 16)
    counts = rng.integers(4, 9, 16)
    time, ref, ckv32, early, fine, step_at = edge_run(phases, decisions, counts, step, 10)
    release = 2.5 * REF_PERIOD
    edges = lockcheck.loop_edges(time, ref, ckv32, early, fine, VDD, release, step_at, step)
    assert edges.phases.size == 14
    assert edges.phases == pytest.approx(phases[2:], abs=0.05e-12)
    assert np.array_equal(edges.decisions, decisions[2:])
    assert edges.counts == pytest.approx(counts[2:])
    assert edges.step_edge == 8
    assert edges.skews[8:] == pytest.approx(phases[10:] - step, abs=0.05e-12)
    assert edges.skews[:8] == pytest.approx(phases[2:10], abs=0.05e-12)


def test_loop_edges_without_a_step():
    phases = np.full(8, 5e-12)
    time, ref, ckv32, early, fine, _ = edge_run(phases, np.ones(8), np.full(8, 6))
    edges = lockcheck.loop_edges(time, ref, ckv32, early, fine, VDD, 0.0)
    assert edges.step_edge is None and edges.phases.size == 8
    assert edges.skews == pytest.approx(phases, abs=0.05e-12)


def test_loop_edges_need_their_edges():
    time, ref, ckv32, early, fine, step_at = edge_run(np.zeros(8), np.ones(8), np.full(8, 6), 4e-12, 5)
    with pytest.raises(MeasurementError):
        lockcheck.loop_edges(time, ref, ckv32, early, fine, VDD, 7 * REF_PERIOD)
    with pytest.raises(MeasurementError):
        lockcheck.loop_edges(time, ref, ckv32, early, fine, VDD, 0.0, time[-1] + REF_PERIOD, 4e-12)
    slipped = clock(time, np.arange(1, 11) * 0.8 * REF_PERIOD + 0.1e-9, 0.8 * REF_PERIOD)
    with pytest.raises(MeasurementError):
        lockcheck.loop_edges(time, ref, slipped, early, fine, VDD, 0.0)


@pytest.mark.parametrize("flip", [-7.9e-12, -16.3e-12])
def test_flip_point_splits_the_decisions(flip):
    phases = flip + np.linspace(-1.2e-12, 1.0e-12, 23)
    order = np.random.default_rng(2).permutation(23)
    decisions = (phases > flip + 0.05e-12).astype(int)
    found = lockcheck.flip_point(phases[order], decisions[order])
    assert found.misses == 0
    assert found.phase == pytest.approx(flip + 0.05e-12, abs=0.06e-12)
    assert found.gap == pytest.approx(0.1e-12, rel=0.01)


def test_flip_point_with_one_stray_decision():
    phases = np.linspace(-3e-12, 3e-12, 31)
    decisions = (phases > 0.5e-12).astype(int)
    decisions[3] = 1
    found = lockcheck.flip_point(phases, decisions)
    assert found.misses == 1
    assert found.phase == pytest.approx(0.5e-12, abs=0.11e-12)


@pytest.mark.parametrize("garble", ["inverted", "one_sided", "nan", "length", "value"])
def test_flip_point_refuses_garbled_decisions(garble):
    phases = np.linspace(-3e-12, 3e-12, 20)
    decisions = (phases > 0).astype(int)
    if garble == "inverted":
        decisions = 1 - decisions
    elif garble == "one_sided":
        decisions[:] = 1
    elif garble == "nan":
        phases[4] = np.nan
    elif garble == "length":
        decisions = decisions[:-1]
    else:
        decisions[4] = 2
    with pytest.raises(MeasurementError):
        lockcheck.flip_point(phases, decisions)


def test_unit_cycle_gain_from_megahertz():
    assert lockcheck.unit_cycle_gain(1e6) == pytest.approx(3.125e-12)
    assert lockcheck.unit_cycle_gain(0.4645e6) == pytest.approx(1.4516e-12, abs=1e-16)


def counted_phases(gain, share, balance, cycles=120, noise=0.0, seed=5):
    """Phases of a DCO that answers its counts with the given gain, share before the switch and balance."""
    rng = np.random.default_rng(seed)
    counts = rng.integers(4, 9, cycles).astype(float)
    phases = np.zeros(cycles)
    phases[1] = -9e-12
    for k in range(1, cycles - 1):
        phases[k + 1] = phases[k] + gain * ((1 - share) * counts[k] + share * counts[k - 1] - balance)
    return phases + noise * rng.standard_normal(cycles), counts


@pytest.mark.parametrize("gain, share, balance", [(1.476e-12, 0.1, 6.047), (2.952e-12, 0.1, 6.047),
                                                  (1.244e-12, 0.9, 7.5), (1.093e-12, 0.12, 8.6)])
def test_in_loop_gain_of_known_sequences(gain, share, balance):
    phases, counts = counted_phases(gain, share, balance)
    found = lockcheck.in_loop_gain(phases, counts)
    assert found.gain == pytest.approx(gain, rel=1e-9)
    assert found.share == pytest.approx(share, abs=1e-9)
    assert found.balance == pytest.approx(balance, abs=1e-9)
    assert found.residual < 1e-20 and found.cycles == 118
    assert found.fine_gain == pytest.approx(gain / 3.125e-12 * 1e6)


def test_in_loop_gain_through_phase_noise():
    phases, counts = counted_phases(1.476e-12, 0.1, 6.047, cycles=400, noise=0.02e-12)
    found = lockcheck.in_loop_gain(phases, counts)
    assert found.gain == pytest.approx(1.476e-12, rel=0.01)
    assert found.share == pytest.approx(0.1, abs=0.01)
    assert found.balance == pytest.approx(6.047, abs=0.005)
    # each change carries two phase reads
    assert found.residual == pytest.approx(0.02e-12 * np.sqrt(2), rel=0.15)


@pytest.mark.parametrize("garble", ["sign", "flat", "short", "nan", "length"])
def test_in_loop_gain_refuses_garbled_input(garble):
    phases, counts = counted_phases(1.476e-12, 0.1, 6.047)
    if garble == "sign":
        phases = -phases
    elif garble == "flat":
        counts[:] = 6
    elif garble == "short":
        phases, counts = phases[:11], counts[:11]
    elif garble == "nan":
        counts[7] = np.nan
    else:
        counts = counts[:-1]
    with pytest.raises(MeasurementError):
        lockcheck.in_loop_gain(phases, counts)


def start_run(start, correction, dco_per_cycle=32, cycles=12):
    """A run whose phase steps from start to start + correction halfway through, and the REF edge it starts at."""
    phase = np.where(np.arange(cycles) < cycles // 2, start, start + correction)
    time, ref, ckv32, ck_div, _, _ = loop_run(cycles=cycles, phase=phase, dco_per_cycle=dco_per_cycle)
    return (time, ref, ckv32, ck_div), REF_PERIOD + 0.3e-9


@pytest.mark.parametrize("start, correction", [(3e-12, -2e-12), (-3e-12, 2e-12)])
def test_start_that_moves_back_is_corrected(start, correction):
    waves, first = start_run(start - 1e-12, correction)
    result = lockcheck.start_cycles(*waves, VDD, first, -1e-12, 10)
    assert result.counts_ok
    assert result.start_error == pytest.approx(start, abs=0.1e-12)
    assert result.correction == pytest.approx(correction, abs=0.1e-12)
    assert result.corrected


@pytest.mark.parametrize("start, correction", [(3e-12, 2e-12), (-3e-12, -2e-12)])
def test_start_that_runs_away_is_not_corrected(start, correction):
    waves, first = start_run(start, correction)
    assert not lockcheck.start_cycles(*waves, VDD, first, 0.0, 10).corrected


def test_start_with_a_wrong_count_is_seen():
    waves, first = start_run(3e-12, -2e-12, dco_per_cycle=33)
    result = lockcheck.start_cycles(*waves, VDD, first, 0.0, 10)
    assert not result.counts_ok
    assert np.all(result.counts == 33)


def test_start_needs_its_cycles_and_its_edge():
    waves, first = start_run(3e-12, -2e-12)
    with pytest.raises(MeasurementError):
        lockcheck.start_cycles(*waves, VDD, first, 0.0, 12)
    with pytest.raises(MeasurementError):
        lockcheck.start_cycles(*waves, VDD, first + REF_PERIOD / 2, 0.0, 4)
    with pytest.raises(MeasurementError):
        lockcheck.start_cycles(*waves, VDD, first, 0.0, 1)
