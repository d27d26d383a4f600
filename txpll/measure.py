"""Edge, period, duty-cycle and phase measurements on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, signal = _checked(time, signal)
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    return np.diff(edges)


def frequency(time, signal, level, start=None, stop=None):
    """Mean frequency over the whole rising edges inside [start, stop]."""
    edges = crossings(time, signal, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, signal, level, start=None):
    """High time over period, averaged over whole cycles, in percent."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
        falls = falls[falls >= start]
    if rises.size < 2 or falls.size < 1:
        raise MeasurementError("too few edges for a duty cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    cycles = rises.size - 1
    if falls.size != cycles:
        raise MeasurementError(f"{cycles} cycles but {falls.size} falling edges between them")
    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def phase_errors(reference_edges, feedback_edges, window):
    """Feedback edge minus reference edge for every reference edge.

    Each reference edge is paired with the nearest feedback edge; a pair further
    apart than window, or a reference edge with no feedback edge, is an error,
    since it means the loop has slipped or the clock has stopped. Positive
    values mean the feedback clock is late."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    place = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 \
        else np.zeros(reference.size, dtype=int)
    if feedback.size > 1:
        before = feedback[place - 1]
        after = feedback[place]
        nearest = np.where(np.abs(reference - before) <= np.abs(after - reference), before, after)
    else:
        nearest = np.full(reference.size, feedback[0])
    error = nearest - reference
    if np.any(np.abs(error) > window):
        worst = error[np.argmax(np.abs(error))]
        raise MeasurementError(f"feedback edge {worst * 1e12:.1f} ps from reference, beyond the window")
    return error


def cycle_counts(reference_edges, fast_edges):
    """Number of fast-clock edges in each reference cycle."""
    reference = np.asarray(reference_edges, dtype=float)
    fast = np.asarray(fast_edges, dtype=float)
    if reference.size < 2:
        raise MeasurementError("fewer than two reference edges")
    return np.diff(np.searchsorted(fast, reference))
