"""Lock judgement of a closed-loop run."""

from dataclasses import dataclass

import numpy as np

from txpll.measure import MeasurementError, crossings, cycle_counts, frequency, phase_errors

DIVISION = 32
JUDGED_CYCLES = 20
PHASE_LIMIT = 10e-12
DRIFT_LIMIT = 1e-12
CODE_RANGE = (4.0, 11.0)


@dataclass
class LockResult:
    settled_phase: float
    phase_pp: float
    phase_drift: float
    mean_code: float
    counts: np.ndarray
    power: float
    locked: bool
    phases: np.ndarray

    @property
    def start_phase(self):
        """Phase at the first ckv32 edge after the restart."""
        return float(self.phases[0])

    @property
    def response(self):
        """Phase at each ckv32 edge from the first on, measured from the settled phase."""
        return self.phases - self.settled_phase

    @property
    def start_error(self):
        """Phase error at the start, seen from where the loop settles."""
        return self.start_phase - self.settled_phase

    @property
    def start_ratio(self):
        """Start error over the settled limit cycle's amplitude (half its peak to peak)."""
        if self.phase_pp < 1e-15:
            raise MeasurementError("no limit cycle to compare the start error with")
        return abs(self.start_error) / (self.phase_pp / 2)

    @property
    def counts_ok(self):
        return bool(np.all(self.counts == DIVISION))


def judge(time, ref, ckv32, ck_div, fine_count, supply_current, vdd, judged_cycles=JUDGED_CYCLES):
    """Lock over the last judged_cycles reference cycles.

    Every cycle must count exactly 32 DCO cycles, the REF-to-ckv32 phase must
    stay within 10 ps peak to peak and drift by less than 1 ps, and the mean
    fine code must lie within 4 to 11. The drift is the mean phase of the
    window's second half less its first half's, the halves holding the phases
    at the last judged_cycles ckv32 edges split evenly. The fine code is read
    in the middle of each ckv32 cycle, away from the retime edge."""
    if judged_cycles < 2 or judged_cycles % 2:
        raise MeasurementError(f"the judged window needs an even number of cycles, not {judged_cycles}")
    time = np.asarray(time, dtype=float)
    level = vdd / 2
    ref_edges = crossings(time, ref, level, "rise")
    clock_edges = crossings(time, ckv32, level, "rise")
    dco_edges = crossings(time, ck_div, level, "rise")
    if ref_edges.size < judged_cycles + 2 or clock_edges.size < judged_cycles + 2:
        raise MeasurementError(f"only {ref_edges.size} REF and {clock_edges.size} ckv32 edges")
    period = np.median(np.diff(ref_edges))

    # Phase from the first ckv32 edge after the restart onwards
    paired = ref_edges[ref_edges > clock_edges[0] - period / 2]
    paired = paired[paired < clock_edges[-1] + period / 2]
    errors = phase_errors(paired, clock_edges, period / 2)
    last = errors[-(judged_cycles + 1):]
    phase_pp = float(np.max(last) - np.min(last))
    half = judged_cycles // 2
    phase_drift = float(np.mean(last[-half:]) - np.mean(last[-2 * half:-half]))

    window = ref_edges[-(judged_cycles + 1):]
    counts = cycle_counts(window, dco_edges)

    reads = clock_edges[(clock_edges >= window[0]) & (clock_edges < window[-1])] + period / 2
    codes = np.interp(reads, time, fine_count)
    mean_code = float(np.mean(codes))

    inside = (time >= window[0]) & (time <= window[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no supply samples in the judged window")
    power = float(vdd * np.trapezoid(supply_current[inside], time[inside]) / (window[-1] - window[0]))

    locked = (np.all(counts == DIVISION) and phase_pp <= PHASE_LIMIT and abs(phase_drift) < DRIFT_LIMIT
              and CODE_RANGE[0] <= mean_code <= CODE_RANGE[1])
    return LockResult(float(np.mean(last)), phase_pp, phase_drift, mean_code, counts, power,
                      bool(locked), errors)


def deck_centre(time, ckv32, level, start, fine_code, gain, target):
    """Fine code at which the loop deck's DCO runs at target, from a run held at one code.

    The DCO runs DIVISION times the mean ckv32 frequency over the whole
    ckv32 periods after start. gain is the band's fall in Hz for each fine
    unit added, so a DCO above target needs more units than fine_code."""
    if not gain > 0:
        raise MeasurementError(f"fine gain {gain!r} Hz a unit is not positive")
    dco = DIVISION * frequency(time, ckv32, level, start=start)
    return fine_code + (dco - target) / gain


@dataclass
class StepResult:
    response: np.ndarray
    first_judged_edge: float
    last_edge: float


def step_response(time, ref, ckv32, vdd, step_at, step, before, cycles):
    """ckv32 phase after REF steps by step, from its mean over the before cycles ahead.

    step_at is the REF source's time of its first stepped edge, which the REF
    node passes a buffer delay later. Entry n is the ckv32 edge paired with
    the REF edge n cycles after the step, taken against the REF edge where it
    would have been, so the response starts near 0 and settles at step."""
    level = vdd / 2
    ref_edges = crossings(np.asarray(time, dtype=float), ref, level, "rise")
    clock_edges = crossings(np.asarray(time, dtype=float), ckv32, level, "rise")
    if ref_edges.size < 2 or clock_edges.size < 2:
        raise MeasurementError("too few REF or ckv32 edges for the step")
    period = np.median(np.diff(ref_edges))
    first = int(np.searchsorted(ref_edges, step_at))
    if first == ref_edges.size or ref_edges[first] - step_at > period / 2:
        raise MeasurementError(f"no REF edge follows the step at {step_at:.4g} s")
    if first < before or first + cycles > ref_edges.size:
        raise MeasurementError(f"the run holds {first} REF edges before the step and "
                               f"{ref_edges.size - first} after it, not {before} and {cycles}")
    edges = ref_edges[first - before:first + cycles]
    errors = phase_errors(edges, clock_edges, period / 2)
    response = errors[before:] + step - np.mean(errors[:before])
    return StepResult(response, float(edges[0]), float(edges[-1]))


def fine_gear_since(time, ckv32, gear, vdd, until):
    """Time of the ckv32 edge from which the gear probe stayed high up to until, or None.

    The logic's outputs change 1.5 ns after its clock, so the probe is read in
    the middle of each ckv32 cycle."""
    time = np.asarray(time, dtype=float)
    clock_edges = crossings(time, ckv32, vdd / 2, "rise")
    if clock_edges.size < 2:
        raise MeasurementError("too few ckv32 edges to read the gear")
    period = np.median(np.diff(clock_edges))
    clock_edges = clock_edges[clock_edges <= until]
    reads = clock_edges + period / 2
    if clock_edges.size == 0 or reads[-1] > time[-1]:
        raise MeasurementError("the run ends before the gear can be read")
    fine = np.interp(reads, time, gear) > vdd / 2
    if not fine[-1]:
        return None
    low = np.flatnonzero(~fine)
    return float(clock_edges[low[-1] + 1] if low.size else clock_edges[0])


@dataclass
class StartResult:
    counts: np.ndarray
    start_error: float
    correction: float

    @property
    def counts_ok(self):
        return bool(np.all(self.counts == DIVISION))

    @property
    def corrected(self):
        """Whether the phase moved back against the start error."""
        return bool(self.start_error * self.correction < 0)


def start_cycles(time, ref, ckv32, ck_div, vdd, first_ref, settled_phase, cycles):
    """Counts and the phase's correction over the cycles reference cycles from the REF edge at first_ref.

    The start error is the phase at that edge less the settled phase, and the
    correction is the mean phase over the second half of the cycles less the
    phase at that edge, so a loop that corrects gives the two opposite signs."""
    if cycles < 2:
        raise MeasurementError(f"a start of {cycles} cycles shows no correction")
    time = np.asarray(time, dtype=float)
    level = vdd / 2
    ref_edges = crossings(time, ref, level, "rise")
    clock_edges = crossings(time, ckv32, level, "rise")
    dco_edges = crossings(time, ck_div, level, "rise")
    if ref_edges.size < 2:
        raise MeasurementError("too few REF edges for the start")
    period = np.median(np.diff(ref_edges))
    first = int(np.argmin(np.abs(ref_edges - first_ref)))
    if abs(ref_edges[first] - first_ref) > period / 4 or first + cycles >= ref_edges.size:
        raise MeasurementError(f"the run holds no {cycles} REF cycles from {first_ref:.4g} s")
    edges = ref_edges[first:first + cycles + 1]
    phases = phase_errors(edges, clock_edges, period / 2)
    counts = cycle_counts(edges, dco_edges)
    return StartResult(counts, float(phases[0] - settled_phase),
                       float(np.mean(phases[-(cycles // 2):]) - phases[0]))
