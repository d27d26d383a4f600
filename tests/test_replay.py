from dataclasses import replace

import numpy as np
import pytest

from test_lockcheck import VDD, clock, held_levels
from test_model import loop, unit_gain
from txpll import lockcheck
from txpll.loop_reference import Gains
from txpll.measure import MeasurementError
from txpll.model import figures
from txpll.model.loop import centre_code, centred_tank, code_frequency, simulate, stepped_reference
from txpll.model import replay

STEP = 4e-12
BEFORE = 20
WINDOW = 40
STEP_EDGE = figures.SETTLE_CYCLES


@pytest.fixture(scope="module")
def stepped():
    """A free model run through a 4 ps REF step at STEP_EDGE, its presets and its bank counts."""
    parameters = loop()
    centre = centre_code(parameters.tank, parameters.coarse_code, 1 / parameters.dco_period)
    preset = int(round(centre * 128))
    run = simulate(parameters, stepped_reference(STEP_EDGE + WINDOW, STEP, STEP_EDGE))
    bank = np.concatenate(([preset >> 7], run.counts[:-1]))
    return parameters, centre, preset, run, bank


@pytest.fixture(scope="module")
def replayed(stepped):
    parameters, _, preset, run, bank = stepped
    return replay.replay(parameters.coarse_code, preset, False, run.early, bank)


def flip_phase(stepped, edge):
    parameters, _, _, run, _ = stepped
    return run.clock[edge] - parameters.pd_offset


# Replay of the logic

def test_replay_repeats_the_model_logic(stepped, replayed):
    _, _, _, run, bank = stepped
    assert np.array_equal(replayed.counts[2:], run.counts[2:])
    assert np.array_equal(replayed.fine_gear, run.fine_gear)
    assert np.array_equal(replayed.bank, bank)
    assert replayed.words[1] is None and replayed.words[2] == run.words[2]
    assert len(replayed.states) == replayed.edges + 1


def test_fine_gear_from_the_replay(stepped, replayed):
    run = stepped[3]
    first = int(np.flatnonzero(~run.fine_gear[:STEP_EDGE])[-1] + 1)
    assert replayed.fine_from(STEP_EDGE) == first
    assert replayed.fine_from(first) is None
    assert replayed.fine_from(first + 1) == first
    with pytest.raises(MeasurementError):
        replayed.fine_from(replayed.edges + 1)


@pytest.mark.parametrize("shift", [1, -1])
def test_decisions_one_edge_off_fail(stepped, shift):
    parameters, _, preset, run, bank = stepped
    decisions = np.roll(run.early, shift)
    decisions[0 if shift > 0 else -1] = 0
    with pytest.raises(MeasurementError, match="units on the bank"):
        replay.replay(parameters.coarse_code, preset, False, decisions, bank)


def test_wrong_preset_or_gear_fails(stepped):
    parameters, _, preset, run, bank = stepped
    with pytest.raises(MeasurementError):
        replay.replay(parameters.coarse_code, preset + 128, False, run.early, bank)
    with pytest.raises(MeasurementError):
        replay.replay(parameters.coarse_code, preset, True, run.early, bank)


def test_analog_counts_near_whole_units_pass(stepped):
    parameters, _, preset, run, bank = stepped
    read = bank + 0.2 * np.cos(np.arange(bank.size))
    assert replay.replay(parameters.coarse_code, preset, False, run.early, read).edges == bank.size


@pytest.mark.parametrize("garble", ["nan", "half", "beyond", "short", "decision", "few"])
def test_garbled_input_fails(stepped, garble):
    parameters, _, preset, run, bank = stepped
    decisions, counts = run.early.copy(), bank.astype(float)
    if garble == "nan":
        counts[50] = np.nan
    elif garble == "half":
        counts[50] += 0.5
    elif garble == "beyond":
        counts[50] = 17
    elif garble == "short":
        counts = counts[:-1]
    elif garble == "decision":
        decisions[50] = 2
    else:
        decisions, counts = decisions[:2], counts[:2]
    with pytest.raises(MeasurementError):
        replay.replay(parameters.coarse_code, preset, False, decisions, counts)


# The model's step from a replayed state

def test_model_replayed_into_itself_repeats_its_free_step(stepped, replayed):
    parameters, centre, _, run, _ = stepped
    free = run.clock[STEP_EDGE:] - np.mean(run.clock[STEP_EDGE - BEFORE:STEP_EDGE])
    response, held = replay.step_response(parameters, replayed, STEP_EDGE, flip_phase(stepped, STEP_EDGE), centre,
                                          STEP, BEFORE, WINDOW)
    assert held
    assert np.allclose(response, free, rtol=0, atol=1e-18)
    assert np.allclose(response, figures.fine_step_response(parameters, STEP, BEFORE, WINDOW)[0], rtol=0, atol=1e-18)


def test_phase_of_the_other_sign_answers_differently(stepped, replayed):
    parameters, centre, _, _, _ = stepped
    phase = flip_phase(stepped, STEP_EDGE)
    late, _ = replay.step_response(parameters, replayed, STEP_EDGE, abs(phase) + 1e-12, centre, STEP, BEFORE, WINDOW)
    early, _ = replay.step_response(parameters, replayed, STEP_EDGE, -abs(phase) - 1e-12, centre, STEP, BEFORE,
                                    WINDOW)
    assert np.max(np.abs(late - early)) > 0.5e-12


def test_two_states_answer_one_step_differently(stepped, replayed):
    parameters, centre, _, _, _ = stepped
    responses = [replay.step_response(parameters, replayed, edge, flip_phase(stepped, edge), centre, STEP, BEFORE,
                                      WINDOW)
                 for edge in (1300, 1304)]
    assert all(held for _, held in responses)
    assert abs(responses[0][0][25] - responses[1][0][25]) > 0.5e-12


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_balance_above_the_band_centre_pulls_the_phase_early(stepped, replayed, offset):
    # The band is moved to run at the target at the balance, so with the
    # same counts a higher balance leaves the DCO fast and ckv32 early
    parameters, centre, _, _, _ = stepped
    phase = flip_phase(stepped, STEP_EDGE)
    centred, _ = replay.step_response(parameters, replayed, STEP_EDGE, phase, centre, STEP, BEFORE, WINDOW)
    moved, _ = replay.step_response(parameters, replayed, STEP_EDGE, phase, centre + offset, STEP, BEFORE, WINDOW)
    assert np.sign(np.mean(moved - centred)) == -np.sign(offset)
    assert abs(np.mean(moved - centred)) > 2e-12


def test_centred_tank_runs_at_the_target_at_the_balance():
    parameters = loop()
    for code in (5.3, 9.8):
        tank = centred_tank(parameters.tank, 3, code, 3.2e9)
        assert code_frequency(tank, 3, code) == pytest.approx(3.2e9, rel=1e-12)
        assert tank.fine == parameters.tank.fine and tank.inductance == parameters.tank.inductance


@pytest.mark.parametrize("edge, before", [(20, 20), (STEP_EDGE + WINDOW + 1, 20), (100, 0)])
def test_step_without_room_fails(stepped, replayed, edge, before):
    parameters, centre, _, _, _ = stepped
    with pytest.raises(MeasurementError):
        replay.step_response(parameters, replayed, edge, 0.0, centre, STEP, before, WINDOW)


@pytest.mark.parametrize("phase, balance, step", [(np.nan, 7.5, STEP), (0.0, 16.5, STEP), (0.0, 7.5, 0.0)])
def test_garbled_step_inputs_fail(stepped, replayed, phase, balance, step):
    parameters = stepped[0]
    with pytest.raises(MeasurementError):
        replay.step_response(parameters, replayed, STEP_EDGE, phase, balance, step, BEFORE, WINDOW)


def test_gains_must_agree(stepped, replayed):
    parameters, centre, _, _, _ = stepped
    other = replace(parameters, gains=Gains(kp_fine=896))
    with pytest.raises(ValueError):
        replay.step_response(other, replayed, STEP_EDGE, 0.0, centre, STEP, BEFORE, WINDOW)


def test_too_many_forced_decisions_or_a_second_preset_fail(replayed):
    with pytest.raises(ValueError):
        simulate(loop(), np.zeros(5), forced=[1] * 6)
    with pytest.raises(ValueError):
        simulate(loop(), np.zeros(5), state=replayed.states[10], preset_code=7.0)


def test_in_loop_fit_of_the_model_gives_its_own_tank(stepped):
    # Tank gain by hand, and the switching point at the divider and retime
    # delays, 0.75 ns of the 10 ns cycle
    _, centre, _, run, bank = stepped
    settled = slice(STEP_EDGE - 200, STEP_EDGE)
    found = lockcheck.in_loop_gain(run.clock[settled], bank[settled])
    assert found.gain == pytest.approx(unit_gain(), rel=1e-3)
    assert found.share == pytest.approx(0.075, abs=1e-3)
    assert found.balance == pytest.approx(centre, abs=1e-3)
    assert found.residual < 1e-15

    # the logic's own count, a cycle ahead of the bank, fits far worse
    ahead = lockcheck.in_loop_gain(run.clock[settled], run.counts[settled])
    assert ahead.residual > 100 * found.residual


def test_bench_chain_on_model_waveforms_gives_back_the_model_step():
    # The model's run drawn as the loop deck's waveforms, from the release
    # 1 ns before its first ckv32 edge, with the step at edge 120
    parameters = loop()
    step_edge, period, first = 120, parameters.reference_period, 20e-9
    run = simulate(parameters, stepped_reference(step_edge + WINDOW, STEP, step_edge))
    preset = int(round(centre_code(parameters.tank, parameters.coarse_code, 1 / parameters.dco_period) * 128))
    bank = np.concatenate(([preset >> 7], run.counts[:-1]))
    grid = first + np.arange(step_edge + WINDOW) * period
    ref_edges, clock_edges = grid + run.reference, grid + run.clock
    time = np.arange(0, grid[-1] + 2 * period, 2e-12)
    waves = (clock(time, ref_edges, period), clock(time, clock_edges, period),
             VDD * held_levels(time, clock_edges, run.early, 0.3e-9), held_levels(time, clock_edges, bank, 0.35e-9))

    edges = lockcheck.loop_edges(time, *waves, VDD, first - 1e-9, grid[step_edge] - 0.1e-9, STEP)
    assert edges.step_edge == step_edge
    fine = slice(60, step_edge)
    flip = lockcheck.flip_point(edges.skews[fine], edges.decisions[fine])
    assert flip.misses == 0 and abs(flip.phase - parameters.pd_offset) < flip.gap
    fit = lockcheck.in_loop_gain(edges.phases[fine], edges.counts[fine])
    replayed = replay.replay(parameters.coarse_code, preset, False, edges.decisions, edges.counts)
    response, held = replay.step_response(parameters, replayed, edges.step_edge,
                                          edges.phases[edges.step_edge] - flip.phase, fit.balance, STEP, BEFORE,
                                          WINDOW)
    free = run.clock[step_edge:] - np.mean(run.clock[step_edge - BEFORE:step_edge])
    assert held
    assert np.max(np.abs(response - free)) < 0.02e-12
