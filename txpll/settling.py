"""Settling run of the two-run form: the fitted model started from the presets with a phase error."""

from dataclasses import dataclass

import numpy as np

from txpll.lockcheck import CODE_RANGE, DRIFT_LIMIT, PHASE_LIMIT
from txpll.measure import MeasurementError, cycle_counts
from txpll.model.figures import edge_times
from txpll.model.loop import DIVISION, simulate


@dataclass
class Settling:
    fine_from: int | None
    phase_pp: float
    phase_drift: float
    mean_code: float
    counts_ok: bool
    locked: bool
    phases: np.ndarray


def judge_run(run, judged_cycles):
    """Lock of a model run over its last judged_cycles reference cycles, by the transistor loop's rules.

    fine_from is the reference cycle from which the fine gear held to the
    end, and the fine gear must hold over the whole judged window."""
    if judged_cycles < 2 or judged_cycles % 2:
        raise MeasurementError(f"the judged window needs an even number of cycles, not {judged_cycles}")
    phases = np.asarray(run.phase_error, dtype=float)
    if phases.size < judged_cycles + 2:
        raise MeasurementError(f"a run of {phases.size} cycles is too short for a window of {judged_cycles}")

    last = phases[-(judged_cycles + 1):]
    half = judged_cycles // 2
    phase_pp = float(np.max(last) - np.min(last))
    phase_drift = float(np.mean(last[-half:]) - np.mean(last[-2 * half:-half]))

    reference_edges, dco_edges = edge_times(run)
    counts_ok = bool(np.all(cycle_counts(reference_edges[-(judged_cycles + 1):], dco_edges) == DIVISION))
    mean_code = float(np.mean(run.counts[-judged_cycles:]))

    fine = np.asarray(run.fine_gear, dtype=bool)
    coarse = np.flatnonzero(~fine)
    fine_from = None if not fine[-1] else int(coarse[-1] + 1 if coarse.size else 0)
    held = fine_from is not None and fine_from <= phases.size - (judged_cycles + 1)

    locked = (held and counts_ok and phase_pp <= PHASE_LIMIT and abs(phase_drift) < DRIFT_LIMIT
              and CODE_RANGE[0] <= mean_code <= CODE_RANGE[1])
    return Settling(fine_from, phase_pp, phase_drift, mean_code, counts_ok, bool(locked), phases)


def settle(parameters, start_error, cycles, judged_cycles, preset_code=None):
    """The model from reset in the acquisition gear, ckv32 start_error late of the flip point."""
    run = simulate(parameters, np.zeros(cycles), start_error=start_error, preset_code=preset_code)
    return judge_run(run, judged_cycles)
