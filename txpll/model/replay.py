"""The loop logic replayed from a transistor run's decisions, and the model's step from its state."""

import copy
from dataclasses import dataclass, replace

import numpy as np

from txpll.loop_reference import FINE_UNITS, Gains, LoopLogic
from txpll.measure import MeasurementError
from txpll.model.loop import WORD_UNIT, LogicState, centred_tank, simulate, stepped_reference

# A fine count read off the summed bank lines must lie this close to a whole
# number of units, or the read is taken as garbled
COUNT_SLACK = 0.25


@dataclass(frozen=True)
class Replay:
    """The logic at each ckv32 edge n from the first after the release of reset.

    decisions[n] is the detector's decision at edge n, which the logic
    takes at edge n + 1. states[n] is the logic just before edge n, one more
    entry than there are edges. counts[n], words[n] and fine_gear[n] are the
    units on in f_sel, the tuning word (None until the filter runs) and the
    gear after edge n. bank[n] is the units on the bank in the cycle that
    edge n starts, once the retime has switched it: the count of edge n - 1,
    or the preset's integer part before the logic's first output."""

    coarse: int
    preset_word: int
    gains: Gains
    decisions: np.ndarray
    states: tuple
    counts: np.ndarray
    words: tuple
    fine_gear: np.ndarray
    bank: np.ndarray

    @property
    def edges(self):
        return self.decisions.size

    def fine_from(self, until):
        """The edge from which the filter was in the fine gear after every edge up to until - 1, or None
        if it was not after that one."""
        if not 1 <= until <= self.edges:
            raise MeasurementError(f"edge {until} lies outside the replay's {self.edges} edges")
        gear = self.fine_gear[:until]
        if not gear[-1]:
            return None
        coarser = np.flatnonzero(~gear)
        return int(coarser[-1] + 1) if coarser.size else 0


def _decisions(decisions):
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size < 3:
        raise MeasurementError("the decisions must be a sequence of three or more edges")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("every decision must be 0 or 1")
    return decisions.astype(int)


def _measured_counts(counts, edges):
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (edges,):
        raise MeasurementError(f"need one measured fine count for each of the {edges} edges")
    if not np.all(np.isfinite(counts)):
        raise MeasurementError("the measured fine counts hold NaN or infinity")
    whole = np.rint(counts)
    garbled = np.flatnonzero((np.abs(counts - whole) > COUNT_SLACK) | (whole < 0) | (whole > FINE_UNITS))
    if garbled.size:
        raise MeasurementError(f"fine count {counts[garbled[0]]:.3f} after edge {garbled[0]} is not a count of units")
    return whole.astype(int)


def replay(coarse, preset_word, start_fine, decisions, measured_counts, gains=Gains()):
    """The logic's state at every edge, from its presets and the detector's decisions.

    measured_counts holds the transistor run's fine count in the cycle that
    each edge starts, read half a ckv32 period after it. The replay must
    give the same count at every edge, since a decision read one edge off
    or a wrong preset shows up there, and a mismatch raises."""
    decisions = _decisions(decisions)
    measured = _measured_counts(measured_counts, decisions.size)
    if not 0 <= preset_word < 1 << 11:
        raise MeasurementError(f"integrator preset {preset_word} is not an 11-bit word")

    logic = LoopLogic(coarse, preset_word, gains=gains, start_fine=start_fine)
    preset_bank = logic.f_sel
    preset_word_bank = preset_word & ~(WORD_UNIT - 1)
    patterns = [preset_bank, preset_bank]
    pattern_words = [preset_word_bank, preset_word_bank]
    states, counts, words, gear = [], [], [], []
    previous = 0
    for decision in decisions:
        states.append(LogicState(copy.deepcopy(logic), patterns[-2], pattern_words[-2], previous))
        logic.clock(previous)
        patterns.append(logic.f_sel)
        pattern_words.append(logic.word if logic.word is not None else preset_word_bank)
        counts.append(bin(logic.f_sel).count("1"))
        words.append(logic.word)
        gear.append(logic.filter.fine_gear)
        previous = int(decision)
    states.append(LogicState(copy.deepcopy(logic), patterns[-2], pattern_words[-2], previous))

    counts = np.array(counts)
    bank = np.concatenate(([bin(preset_bank).count("1")], counts[:-1]))
    wrong = np.flatnonzero(bank != measured)
    if wrong.size:
        edge = wrong[0]
        raise MeasurementError(f"the replay puts {bank[edge]} units on the bank after edge {edge}, "
                               f"the run {measured[edge]}")
    return Replay(coarse, preset_word, gains, decisions, tuple(states), counts, tuple(words), np.array(gear), bank)


def step_response(parameters, replayed, step_edge, phase, balance, step, before, window):
    """The model's noiseless response to a REF step of step, from the transistor loop's state at the step.

    The model starts before edges ahead of step_edge, the edge that pairs
    with the first stepped REF edge, from the replayed state there. Its
    logic takes the transistor run's decisions up to the step edge, so it
    meets the step in exactly the transistor loop's state, and from the step
    edge on its own detector decides. phase is the transistor's ckv32 minus
    REF at the step edge, against REF where it would have been without the
    step, measured from the detector's flip point in that run. The model's
    ckv32 is placed there against its own flip point. balance is the fine
    count at which the transistor DCO runs at the target (from the in-loop
    fit). The model's band is moved to run at the target there, keeping its
    fine gain, so that the integrator taken from the transistor loop sits
    at the model's own balance too.

    Returns the response as lockcheck.step_response measures the
    transistor's, and whether the fine gear held from before edges ahead of
    the step to the window's end."""
    if replayed.gains != parameters.gains:
        raise ValueError("the replay and the model run different filter gains")
    if not (before >= 1 and window >= 1):
        raise MeasurementError(f"a step needs edges before and after it, not {before} and {window}")
    start = step_edge - before
    if start < 1 or step_edge > replayed.edges:
        raise MeasurementError(f"the replay of {replayed.edges} edges cannot start {before} edges "
                               f"ahead of edge {step_edge}")
    if not (np.isfinite(phase) and np.isfinite(step) and step != 0 and 0 < balance < FINE_UNITS):
        raise MeasurementError("the phase, the step and the balance must be finite, the step non-zero "
                               "and the balance inside the fine bank")

    tank = centred_tank(parameters.tank, replayed.coarse, balance, 1 / parameters.dco_period)
    model = replace(parameters, tank=tank, coarse_code=replayed.coarse)
    reference = stepped_reference(before + window, step, before)
    state = replayed.states[start]
    forced = replayed.decisions[start:step_edge]

    # The forced edges move ckv32 by the same amount from any start, so a
    # first run finds how far, and the second starts that far ahead of phase
    trial = simulate(model, reference, state=state, forced=forced)
    moved = trial.clock[before] - trial.clock[0]
    run = simulate(model, reference, state=state, forced=forced, start_error=phase - moved)
    response = run.clock[before:] - np.mean(run.clock[:before])
    return response, bool(np.all(run.fine_gear))
