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
class LoopEdges:
    """The loop at each ckv32 edge from the first after the logic's release.

    phases holds ckv32 minus REF, against REF where it would have been
    without the step. decisions and counts are the detector's output and
    the bank's fine count half a ckv32 period after each edge, so
    decisions[n] is the decision of edge n, which the logic takes at edge
    n + 1, and counts[n] the units on in the cycle that edge n starts.
    step_edge is the edge paired with the first stepped REF edge, or None."""

    times: np.ndarray
    phases: np.ndarray
    decisions: np.ndarray
    counts: np.ndarray
    step_edge: int
    step: float

    @property
    def skews(self):
        """ckv32 minus the REF edge that the detector saw, stepped or not."""
        if self.step_edge is None:
            return self.phases.copy()
        return self.phases - np.where(np.arange(self.phases.size) >= self.step_edge, self.step, 0.0)


def loop_edges(time, ref, ckv32, early, fine_count, vdd, release, step_at=None, step=0.0):
    """Phase, decision and fine count at every ckv32 edge after release, the time at which the logic
    sees its reset go high.

    step_at is the REF source's time of its first stepped edge, as in
    step_response. An edge whose read half a period on falls after the
    run's end is left out."""
    time = np.asarray(time, dtype=float)
    level = vdd / 2
    ref_edges = crossings(time, ref, level, "rise")
    clock_edges = crossings(time, ckv32, level, "rise")
    if ref_edges.size < 2 or clock_edges.size < 2:
        raise MeasurementError("too few REF or ckv32 edges to read the loop")
    period = np.median(np.diff(clock_edges))
    clock_edges = clock_edges[(clock_edges > release) & (clock_edges + period / 2 <= time[-1])]
    if clock_edges.size < 3:
        raise MeasurementError(f"only {clock_edges.size} ckv32 edges after the release at {release:.4g} s")

    # each ckv32 edge against its nearest REF edge
    place = np.clip(np.searchsorted(ref_edges, clock_edges), 1, ref_edges.size - 1)
    nearest = np.where(clock_edges - ref_edges[place - 1] <= ref_edges[place] - clock_edges, place - 1, place)
    phases = clock_edges - ref_edges[nearest]
    if np.any(np.abs(phases) > period / 2) or np.unique(nearest).size != nearest.size:
        raise MeasurementError("a ckv32 edge after the release has no REF edge of its own")

    step_edge = None
    if step_at is not None:
        first = int(np.searchsorted(ref_edges, step_at))
        if first == ref_edges.size or ref_edges[first] - step_at > period / 2:
            raise MeasurementError(f"no REF edge follows the step at {step_at:.4g} s")
        paired = np.flatnonzero(nearest == first)
        if paired.size == 0:
            raise MeasurementError("no ckv32 edge pairs with the first stepped REF edge")
        step_edge = int(paired[0])
        phases = phases + np.where(nearest >= first, step, 0.0)

    reads = clock_edges + period / 2
    decisions = (np.interp(reads, time, early) > level).astype(int)
    counts = np.interp(reads, time, fine_count)
    return LoopEdges(clock_edges, phases, decisions, counts, step_edge, step if step_at is not None else 0.0)


@dataclass(frozen=True)
class FlipPoint:
    """The detector's flip point in the loop, the decisions on its wrong side and the gap around it."""

    phase: float
    misses: int
    gap: float


def flip_point(phases, decisions):
    """The ckv32-minus-REF phase at which the detector's decision flips, from the loop's own edges.

    decisions[n] is 1 when the detector took ckv32 as late at the edge of
    phases[n]. The split with the fewest decisions on the wrong side wins,
    the widest gap among equals, and the flip point is the middle of its
    gap. More than a tenth of the decisions on the wrong side is no flip
    point."""
    phases = np.asarray(phases, dtype=float)
    decisions = np.asarray(decisions)
    if phases.ndim != 1 or phases.shape != decisions.shape or phases.size < 4:
        raise MeasurementError("need a phase and a decision at each of four or more edges")
    if not np.all(np.isfinite(phases)) or not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("phases must be finite and decisions 0 or 1")
    if np.all(decisions == decisions[0]):
        raise MeasurementError("every decision is the same, so there is no flip point between them")
    order = np.argsort(phases, kind="stable")
    ordered, late = phases[order], decisions[order].astype(int)

    # split i puts the i lowest phases on the early side
    late_below = np.concatenate(([0], np.cumsum(late)))
    early_above = np.concatenate(([0], np.cumsum((1 - late)[::-1])))[::-1]
    misses = (late_below + early_above)[1:-1]
    gaps = np.diff(ordered)
    best = np.flatnonzero(misses == misses.min())
    split = best[np.argmax(gaps[best])]
    if misses[split] > phases.size / 10 or gaps[split] <= 0:
        raise MeasurementError(f"the decisions do not split by phase ({misses[split]} of {phases.size} astray)")
    return FlipPoint(float((ordered[split] + ordered[split + 1]) / 2), int(misses[split]), float(gaps[split]))


# 1 MHz a unit at 3.2 GHz is 3.125 ps a unit over a 10 ns reference cycle
def unit_cycle_gain(fine_gain, carrier=3.2e9, reference_period=10e-9):
    """ckv32 phase moved by one fine unit held over one reference cycle, in seconds, from the band's
    fine gain in Hz a unit."""
    return fine_gain * reference_period / carrier


@dataclass(frozen=True)
class BankGain:
    """The DCO's answer to its bank in the loop.

    gain is the ckv32 phase that one unit moves in one reference cycle
    (seconds), share the part of the cycle before the bank's switching
    point, balance the fine count at which the phase holds still, and
    residual the rms of the fit's misses (seconds)."""

    gain: float
    share: float
    balance: float
    residual: float
    cycles: int

    @property
    def fine_gain(self):
        """The gain as a band's fine gain in Hz a unit, at 3.2 GHz and a 10 ns reference cycle."""
        return self.gain / unit_cycle_gain(1.0)


def in_loop_gain(phases, counts, shortest=12):
    """Fit of each cycle's ckv32 phase change to the fine counts around it.

    phases holds ckv32 minus REF at consecutive ckv32 edges (against an
    unstepped REF), and counts the bank's count in the cycle that each edge
    starts. The change over cycle k is the gain times the count of cycle k
    after the switching point and of cycle k - 1 before it, less the gain
    times the balance."""
    phases = np.asarray(phases, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if phases.ndim != 1 or phases.shape != counts.shape:
        raise MeasurementError("need one phase and one fine count at each edge")
    if phases.size < shortest:
        raise MeasurementError(f"the fit needs {shortest} edges or more, not {phases.size}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(counts))):
        raise MeasurementError("phases and counts must be finite")

    change = np.diff(phases)[1:]
    terms = np.column_stack((counts[1:-1], counts[:-2], -np.ones(change.size)))
    if np.linalg.matrix_rank(terms) < 3:
        raise MeasurementError("the fine counts do not move enough to fit a gain")
    (after, ahead, offset), *_ = np.linalg.lstsq(terms, change, rcond=None)
    gain = after + ahead
    if not gain > 0:
        raise MeasurementError(f"the phase falls as the count rises ({gain * 1e12:.3f} ps a unit-cycle)")
    residual = change - terms @ np.array([after, ahead, offset])
    return BankGain(float(gain), float(ahead / gain), float(offset / gain), float(np.sqrt(np.mean(residual ** 2))),
                    int(change.size))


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
