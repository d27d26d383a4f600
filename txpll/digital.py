"""Edge counting, pulse widths and count words for the divider and snapshot benches."""

import numpy as np

from txpll.measure import MeasurementError, crossings


def edges(time, signal, level):
    """Rising and falling crossings of level."""
    return crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")


def _sorted(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return values


def count_between(times, start, stop):
    """Number of times t with start < t <= stop."""
    times = _sorted(times, "times")
    if stop < start:
        raise MeasurementError("stop comes before start")
    return int(np.searchsorted(times, stop, "right") - np.searchsorted(times, start, "right"))


def ratio_errors(clock_rises, output_rises, ratio):
    """Number of output periods that do not hold exactly ratio clock rising edges."""
    clock = _sorted(clock_rises, "clock_rises")
    output = _sorted(output_rises, "output_rises")
    if output.size < 2:
        raise MeasurementError("fewer than two output rising edges")
    counts = np.diff(np.searchsorted(clock, output))
    return int(np.count_nonzero(counts != ratio))


def toggle_errors(clock_rises, output_edges, delay):
    """Number of clock intervals in which the output does not change exactly once.

    Each output edge is moved back by delay, the stage's clock-to-output time,
    and then every interval between two clock rising edges must hold one."""
    clock = _sorted(clock_rises, "clock_rises")
    moved = _sorted(output_edges, "output_edges") - delay
    if clock.size < 3:
        raise MeasurementError("fewer than three clock rising edges")
    inside = moved[(moved > clock[0]) & (moved <= clock[-1])]
    counts = np.diff(np.searchsorted(inside, clock, "left"))
    return int(np.count_nonzero(counts != 1))


def nearest_offset(moment, reference_edges):
    """moment minus the nearest reference edge, negative when the moment comes first."""
    reference = _sorted(reference_edges, "reference_edges")
    if not np.isfinite(moment):
        raise MeasurementError("moment is not a finite time")
    return float(moment - reference[np.argmin(np.abs(reference - moment))])


def farthest(values, target):
    """The value farthest from target; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("values must be a non-empty 1-D array of finite numbers")
    return float(values[np.argmax(np.abs(values - target))])


def level_times(rises, falls):
    """Durations of the complete high and low levels between the given edges."""
    rises = _sorted(rises, "rises")
    falls = _sorted(falls, "falls")
    merged = np.concatenate([rises, falls])
    kind = np.concatenate([np.ones(rises.size), np.zeros(falls.size)])
    order = np.argsort(merged)
    merged, kind = merged[order], kind[order]
    if np.any(kind[1:] == kind[:-1]):
        raise MeasurementError("rising and falling edges do not alternate")
    widths = np.diff(merged)
    high = widths[kind[:-1] == 1]
    low = widths[kind[:-1] == 0]
    return high, low


def shortest_level(rises, falls):
    """Shortest complete high or low time."""
    high, low = level_times(rises, falls)
    if high.size + low.size == 0:
        raise MeasurementError("no complete level between the edges")
    return float(np.min(np.concatenate([high, low])))


def trigger_edge(stage_rises, clock_rises, output_rise):
    """The clock rising edge that started the ripple ending in output_rise.

    stage_rises lists the rising edges of each stage before the output, last
    stage first. Each rising edge is caused by the latest rising edge of the
    stage before it."""
    moment = output_rise
    for rises in list(stage_rises) + [clock_rises]:
        rises = _sorted(rises, "stage rises")
        earlier = rises[rises < moment]
        if earlier.size == 0:
            raise MeasurementError("no earlier edge to trace the ripple back to")
        moment = earlier[-1]
    return float(moment)


def wrap(delta, modulus=32):
    """delta folded into [-modulus/2, modulus/2)."""
    half = modulus // 2
    return (np.asarray(delta) + half) % modulus - half


def cycle_counts(words, modulus=32):
    """DCO cycles per reference cycle from consecutive count words."""
    words = np.asarray(words)
    if words.size < 2:
        raise MeasurementError("fewer than two words")
    if np.any((words < 0) | (words >= modulus)) or not np.all(words == np.round(words)):
        raise MeasurementError("a word lies outside 0 to modulus - 1")
    return modulus + wrap(np.diff(words.astype(int)), modulus)


def worst_sum_error(counts, true_counts):
    """Largest error of the summed count over any run of consecutive cycles."""
    counts = np.asarray(counts, dtype=float)
    true_counts = np.asarray(true_counts, dtype=float)
    if counts.shape != true_counts.shape or counts.size == 0:
        raise MeasurementError("counts and true counts must be equal, non-empty")
    running = np.concatenate([[0.0], np.cumsum(counts - true_counts)])
    return float(np.max(running) - np.min(running)) if running.size > 1 else 0.0


def sample_word(time, bits, moment, level):
    """Integer read from bit waveforms (bit 0 first) at one moment."""
    time = np.asarray(time, dtype=float)
    if moment < time[0] or moment > time[-1]:
        raise MeasurementError("moment lies outside the waveform")
    index = int(np.searchsorted(time, moment))
    return sum(int(np.asarray(bit)[index] > level) << k for k, bit in enumerate(bits))


def stable_after(strobes, changes, guard):
    """Least time from a strobe to the first change later than guard after it.

    Changes within guard of a strobe belong to that strobe. A strobe with no
    later change is left out; none left is an error."""
    strobes = _sorted(strobes, "strobes")
    changes = np.sort(np.asarray(changes, dtype=float))
    spans = []
    for strobe in strobes:
        later = changes[changes > strobe + guard]
        if later.size:
            spans.append(later[0] - strobe)
    if not spans:
        raise MeasurementError("no strobe is followed by a change")
    return float(np.min(spans))


def clock_levels(time, signal, period, start, stop):
    """Lowest high level and highest low level over the whole cycles from start to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if period <= 0 or stop - start < period:
        raise MeasurementError("no whole cycle between start and stop")
    highs, lows = [], []
    for begin in np.arange(start, stop - period * (1 - 1e-9), period):
        inside = (time >= begin) & (time < begin + period)
        if not np.any(inside):
            raise MeasurementError("a cycle holds no time point")
        highs.append(signal[inside].max())
        lows.append(signal[inside].min())
    return float(min(highs)), float(max(lows))
