"""Decision, flip-point and retiming checks for the phase detector and retime benches."""

import numpy as np

from txpll.measure import MeasurementError, crossings


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def levels_at(time, signal, moments):
    """Signal value at each moment, linearly interpolated."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    moments = _vector(moments, "moments")
    if signal.shape != time.shape:
        raise MeasurementError("time and signal differ in length")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasurementError("a moment lies outside the simulated time")
    return np.interp(moments, time, signal)


def average(time, signal, start, stop):
    """Time average of the signal over [start, stop], by the trapezoid rule."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if signal.shape != time.shape:
        raise MeasurementError("time and signal differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start)


def paired_skews(reference_edges, clock_edges, window):
    """Clock edge minus the nearest reference edge, for every clock edge.

    Positive means the reference edge came first. A clock edge with no
    reference edge inside the window raises, since the stimulus has slipped."""
    reference = _vector(reference_edges, "reference edges")
    clock = _vector(clock_edges, "clock edges")
    nearest = reference[np.argmin(np.abs(clock[:, None] - reference[None, :]), axis=1)]
    skew = clock - nearest
    if np.any(np.abs(skew) > window):
        raise MeasurementError("a clock edge has no reference edge within the window")
    return skew


def single_edge_after(time, signal, start, window, level, edge):
    """Delay from start to the one edge of the signal inside the window.

    None or two edges raise, since a missed decision or a glitch would
    otherwise pass for a clock-to-output time."""
    found = crossings(time, signal, level, edge)
    found = found[(found > start) & (found < start + window)]
    if found.size != 1:
        raise MeasurementError(f"expected one {edge} edge inside the window, found {found.size}")
    return found[0] - start


def decide(levels, vdd):
    """1 for a full-rail high, 0 for a full-rail low, -1 for anything between."""
    levels = _vector(levels, "levels")
    result = np.full(levels.size, -1, dtype=int)
    result[levels >= 0.9 * vdd] = 1
    result[levels <= 0.1 * vdd] = 0
    return result


def flip_point(skews, decisions):
    """Skew at which the decision turns from 0 to 1.

    We place the threshold where it misclassifies the fewest points; where
    several thresholds tie we take the middle of them. Undecided points (-1)
    count as wrong on both sides."""
    skews = _vector(skews, "skews")
    decisions = np.asarray(decisions)
    if decisions.shape != skews.shape:
        raise MeasurementError("skews and decisions differ in length")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise MeasurementError("decisions must be -1, 0 or 1")
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    if not (np.any(decisions == 0) and np.any(decisions == 1)):
        raise MeasurementError("the sweep does not cross the flip point")

    bounds = np.concatenate(([skews[0] - 1.0], 0.5 * (skews[:-1] + skews[1:]), [skews[-1] + 1.0]))
    errors = np.array([np.sum((skews < bound) & (decisions != 0)) + np.sum((skews > bound) & (decisions != 1))
                       for bound in bounds])
    best = np.nonzero(errors == errors.min())[0]
    return 0.5 * (bounds[best[0]] + bounds[best[-1]])


WOBBLE = 0.3e-12


def hysteresis(rising_skews, rising_decisions, falling_skews, falling_decisions):
    """Flip point of the rising sweep less that of the falling sweep.

    Each sweep must run one way in the order applied, so that every decision
    follows one made on the same side. The measured skews wobble by up to
    about 0.1 ps about the applied ones, more than a fine sweep's step, so a
    step back of up to 0.3 ps is taken as noise. A detector that holds its
    last decision gives a positive figure."""
    for skews, sense, name in ((rising_skews, 1, "rising"), (falling_skews, -1, "falling")):
        steps = np.diff(_vector(skews, f"{name} skews")) * sense
        if steps.size == 0 or np.median(steps) <= 0 or np.any(steps < -WOBBLE):
            raise MeasurementError(f"the {name} sweep does not run one way")
    return flip_point(rising_skews, rising_decisions) - flip_point(falling_skews, falling_decisions)


def resolution(skews, decisions, offset):
    """Least distance from the offset beyond which every decision is full-rail and right.

    With no wrong point at all this is the nearest point's distance, which only
    bounds the true figure from above."""
    skews = _vector(skews, "skews")
    decisions = np.asarray(decisions)
    if decisions.shape != skews.shape:
        raise MeasurementError("skews and decisions differ in length")
    expected = np.where(skews > offset, 1, 0)
    distance = np.abs(skews - offset)
    wrong = decisions != expected
    if not np.any(wrong):
        return distance.min()
    beyond = distance[~wrong & (distance > distance[wrong].max())]
    if beyond.size == 0:
        raise MeasurementError("no correct decision beyond the worst wrong one")
    return beyond.min()


def wrong_decisions(skews, decisions, offset, margin):
    """Number of points at margin or further from the offset whose decision is not full-rail and right.

    Both sides must hold at least one such point, since a sweep that misses one
    side says nothing about the sign there."""
    skews = _vector(skews, "skews")
    decisions = np.asarray(decisions)
    if decisions.shape != skews.shape:
        raise MeasurementError("skews and decisions differ in length")
    below = skews <= offset - margin
    above = skews >= offset + margin
    if not (np.any(below) and np.any(above)):
        raise MeasurementError("the sweep has no point beyond the margin on one side")
    return int(np.count_nonzero(decisions[below] != 0) + np.count_nonzero(decisions[above] != 1))


def words(time, signals, moments, vdd):
    """Logic value of each signal at each moment, rows by moment; -1 where not full-rail."""
    return np.stack([decide(levels_at(time, signal, moments), vdd) for signal in signals], axis=1)


def capture_errors(launched, captured):
    """Number of bits that differ from the word launched one cycle earlier, undecided bits included."""
    launched = np.asarray(launched)
    captured = np.asarray(captured)
    if launched.ndim != 2 or launched.shape != captured.shape or launched.shape[0] == 0:
        raise MeasurementError("launched and captured must be equal, non-empty 2-D arrays")
    if np.any(launched < 0):
        raise MeasurementError("the stimulus itself is not full-rail")
    return int(np.count_nonzero(captured != launched))


def toggles_both_ways(launched):
    """True when every bit rises and falls at least once over the pattern."""
    launched = np.asarray(launched)
    if launched.ndim != 2 or launched.shape[0] < 2:
        raise MeasurementError("need at least two words")
    step = np.diff(launched, axis=0)
    return bool(np.all(np.any(step == 1, axis=0)) and np.all(np.any(step == -1, axis=0)))


def edge_spread(time, signals, clock_edges, window, level):
    """Largest spread of the output edges that follow one clock edge, over all clock edges.

    Rising and falling edges count alike, since a unit turning on late against
    another turning off is what the tank sees."""
    clock = _vector(clock_edges, "clock edges")
    edges = [np.concatenate((crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")))
             for signal in signals]
    edges = np.concatenate(edges) if edges else np.array([])
    spread = None
    for start in clock:
        inside = edges[(edges > start) & (edges < start + window)]
        if inside.size >= 2:
            width = inside.max() - inside.min()
            spread = width if spread is None else max(spread, width)
    if spread is None:
        raise MeasurementError("no clock edge is followed by two or more output edges")
    return spread


def output_delays(time, signals, clock_edges, window, level):
    """Delay from each clock edge to each output edge that follows it inside the window."""
    clock = _vector(clock_edges, "clock edges")
    delays = []
    for signal in signals:
        for edge in np.concatenate((crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall"))):
            before = clock[clock < edge]
            if before.size and edge - before[-1] < window:
                delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError("no output edge follows a clock edge inside the window")
    return np.array(delays)
