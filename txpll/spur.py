"""Phase lines of an oscillator record from its zero crossings."""

from dataclasses import dataclass

import numpy as np

from txpll.measure import MeasurementError, crossings

# The carrier and its slow drift (the tail gate recovering after start-up)
DRIFT_ORDER = 3
HARMONICS = 16

# Half periods and clock periods further than this from their median mean a
# missed or extra crossing, or a clock that has stopped
SPREAD = 0.2


@dataclass(frozen=True)
class SpurLines:
    carrier: float
    reference: float
    half_line_dbc: float
    reference_line_dbc: float
    residual: float


def zero_crossings(time, signal):
    """Every zero crossing of a differential signal, rising and falling in turn."""
    rises = crossings(time, signal, 0.0, "rise")
    falls = crossings(time, signal, 0.0, "fall")
    edges = np.concatenate((rises, falls))
    order = np.argsort(edges, kind="stable")
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))[order]
    edges = edges[order]
    if edges.size < 3:
        raise MeasurementError("fewer than three zero crossings")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasurementError("zero crossings do not alternate between rising and falling")
    halves = np.diff(edges)
    if np.any(np.abs(halves / np.median(halves) - 1) > SPREAD):
        raise MeasurementError("a half period lies far from the others, so a crossing is missing or extra")
    return edges


def cycle_frequencies(edges, boundaries):
    """Mean frequency between each pair of adjacent boundaries, from the zero crossings inside."""
    edges = np.asarray(edges, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("boundaries must be two or more rising times")
    if edges.size == 0 or edges[0] > boundaries[0] or edges[-1] < boundaries[-1]:
        raise MeasurementError("the crossings do not cover the boundaries")
    frequencies = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < 3:
            raise MeasurementError("fewer than three crossings between two boundaries")
        frequencies.append((inside.size - 1) / 2 / (inside[-1] - inside[0]))
    return np.array(frequencies)


def fm_line_dbc(step, fundamental):
    """Sideband of the first line of square FM that steps by step at fundamental.

    The frequency swings step/2 each way, whose first harmonic of 2 step/pi
    integrates to 2 step/(pi fundamental) of phase."""
    return sideband_dbc(2 * step / (np.pi * fundamental))


def sideband_dbc(peak):
    """Each sideband of a small phase line of this peak, in dBc."""
    return 20 * np.log10(max(peak, 1e-15) / 2)


def phase_lines(times, fundamental, harmonics=HARMONICS, order=DRIFT_ORDER):
    """Carrier frequency, peak phase of each harmonic of fundamental and the rms residual.

    Crossing n lies at phase n pi. The carrier, a slow polynomial drift and the
    lines are fitted together by least squares, because a slope fitted alone
    over a short record takes up part of the lines and leaks back into them."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasurementError("crossing times must be finite and rising")
    span = times[-1] - times[0]
    if not (fundamental > 0 and span * fundamental >= 1 - 1e-9):
        raise MeasurementError("the record holds less than one period of the fundamental")
    half_period = span / (times.size - 1)
    if harmonics * fundamental > 0.25 / half_period:
        raise MeasurementError("the highest harmonic lies too close to the carrier for its crossings")
    if times.size < 4 * (order + 1 + 2 * harmonics):
        raise MeasurementError(f"{times.size} crossings are too few for the fit")

    phase = np.pi * np.arange(times.size)
    centre = times[0] + span / 2
    scaled = (times - centre) / (span / 2)
    columns = [scaled ** power for power in range(order + 1)]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * fundamental * (times - centre)
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, phase, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the phase fit is singular")
    residual = phase - matrix @ coefficients
    lines = np.hypot(coefficients[order + 1::2], coefficients[order + 2::2])
    carrier = coefficients[1] / (span / 2) / (2 * np.pi)
    return carrier, lines, float(np.sqrt(np.mean(residual ** 2)))


def reference_spur(time, differential, clock_edges, first, cycles):
    """Phase lines at half the reference and at the reference over whole clock cycles.

    The window runs from rising clock edge first over cycles whole cycles. The
    code toggles once a cycle, so cycles must be even for whole periods of the
    toggling."""
    if cycles < 2 or cycles % 2:
        raise MeasurementError(f"{cycles} clock cycles do not hold whole periods of the toggling")
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < first + cycles + 1:
        raise MeasurementError(f"{clock_edges.size} clock edges, the window needs {first + cycles + 1}")
    window = clock_edges[first:first + cycles + 1]
    periods = np.diff(window)
    if np.any(np.abs(periods / np.median(periods) - 1) > SPREAD):
        raise MeasurementError("the clock's periods are irregular")
    edges = zero_crossings(time, differential)
    if edges[0] > window[0] or edges[-1] < window[-1]:
        raise MeasurementError("the record does not cover the window")
    inside = edges[(edges >= window[0]) & (edges < window[-1])]
    reference = cycles / (window[-1] - window[0])
    carrier, lines, residual = phase_lines(inside, reference / 2)
    return SpurLines(carrier, reference, sideband_dbc(lines[0]), sideband_dbc(lines[1]), residual)
