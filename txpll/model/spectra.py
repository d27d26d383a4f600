"""Spectral figures of edge-timing sequences: integrated jitter, spurs, transfer, agreement."""

import numpy as np
import scipy.signal

from txpll.measure import MeasurementError


def _timing(sequence, shortest=64):
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1:
        raise MeasurementError("expected a 1-D timing sequence")
    if sequence.size < shortest:
        raise MeasurementError(f"need at least {shortest} samples, got {sequence.size}")
    if not np.all(np.isfinite(sequence)):
        raise MeasurementError("timing sequence holds NaN or infinity")
    return sequence


def timing_psd(deviation, rate):
    """One-sided power spectral density (s^2/Hz) of edge-time deviations sampled at rate.

    A straight line is taken out first, since a small frequency offset is
    not jitter, and a Hann window keeps strong low frequencies out of the
    upper bins."""
    deviation = scipy.signal.detrend(_timing(deviation))
    window = np.hanning(deviation.size)
    spectrum = np.fft.rfft(deviation * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    if deviation.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(deviation.size, 1 / rate), density


def integrated_jitter(deviation, rate, low=10e3, high=50e6):
    """Rms jitter in seconds between two offset frequencies."""
    if not 0 < low < high <= rate / 2:
        raise MeasurementError("need 0 < low < high <= rate / 2")
    frequency, density = timing_psd(deviation, rate)
    resolution = frequency[1]
    if low < 4 * resolution:
        raise MeasurementError(f"record too short: {resolution:.3g} Hz bins for a band from {low:.3g} Hz")
    band = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.sum(density[band]) * resolution))


def phase_noise(deviation, rate, carrier, offset, span=0.2):
    """Single-sideband phase noise in dBc/Hz, averaged over offset * (1 +- span)."""
    frequency, density = timing_psd(deviation, rate)
    band = (frequency >= offset * (1 - span)) & (frequency <= offset * (1 + span))
    if np.count_nonzero(band) < 8:
        raise MeasurementError("fewer than eight bins around the offset")
    return float(10 * np.log10(np.mean(density[band]) * (2 * np.pi * carrier) ** 2 / 2))


def largest_spur(deviation, rate, carrier, low, high=None):
    """Largest spur in dBc between offsets low and high, and its offset.

    Each bin of a flat-top-windowed spectrum is read as a tone, so the figure
    is exact for a line and an upper bound where the largest bin is noise."""
    deviation = scipy.signal.detrend(_timing(deviation, 1024))
    high = rate / 2 if high is None else high
    if not 0 < low < high <= rate / 2:
        raise MeasurementError("need 0 < low < high <= rate / 2")
    window = scipy.signal.get_window("flattop", deviation.size)
    amplitude = 2 * np.abs(np.fft.rfft(deviation * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(deviation.size, 1 / rate)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 16 or low < 8 * frequency[1]:
        raise MeasurementError("record too short for the spur band")
    index = np.flatnonzero(band)[np.argmax(amplitude[band])]
    phase = 2 * np.pi * carrier * amplitude[index]
    return float(20 * np.log10(max(phase / 2, 1e-30))), float(frequency[index])


def tone(sequence, rate, frequency):
    """Complex amplitude of the tone at frequency, over the whole periods the sequence holds."""
    sequence = _timing(sequence, 8)
    if not 0 < frequency < rate / 2:
        raise MeasurementError("tone frequency must lie between 0 and half the rate")
    samples_per_period = rate / frequency

    # The small allowance keeps a record of exactly whole periods from
    # rounding down a period when rate / frequency is not a whole number
    periods = np.floor(sequence.size / samples_per_period + 1e-9)
    length = int(round(periods * samples_per_period))
    if periods < 2 or abs(periods * samples_per_period - length) > 1e-6:
        raise MeasurementError("the sequence must hold two or more whole periods of the tone")
    n = np.arange(length)
    piece = sequence[:length] - np.mean(sequence[:length])
    return 2 * np.sum(piece * np.exp(-2j * np.pi * frequency * n / rate)) / length


def bandwidth_and_peaking(frequencies, gain_db):
    """-3 dB bandwidth and peaking (dB) of a low-pass transfer sampled at rising frequencies.

    The bandwidth is the first crossing of -3 dB after the largest gain,
    interpolated in log frequency. The peaking is the largest gain, or 0 if
    the transfer never rises above 0 dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gain_db.shape or frequencies.size < 3:
        raise MeasurementError("need three or more frequencies with one gain each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain_db))) or np.any(frequencies <= 0):
        raise MeasurementError("frequencies and gains must be finite, frequencies positive")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies must rise")
    top = int(np.argmax(gain_db))
    below = np.flatnonzero(gain_db[top:] < -3.0)
    if below.size == 0:
        raise MeasurementError("the transfer never falls to -3 dB inside the sweep")
    if gain_db[0] < -3.0:
        raise MeasurementError("the transfer starts below -3 dB")
    after = top + below[0]
    before = after - 1
    share = (gain_db[before] + 3.0) / (gain_db[before] - gain_db[after])
    bandwidth = 10 ** (np.log10(frequencies[before]) + share * np.log10(frequencies[after] / frequencies[before]))
    return float(bandwidth), float(max(gain_db[top], 0.0))


def agreement_pct(model, transistor, step, average=1):
    """Difference of two phase-step responses, in percent of the step.

    Each response is the ckv32 phase at successive reference edges from the
    step on, measured from its own mean over the cycles before the step. The
    figure is the rms of their difference over the window, divided by the
    step. With average above 1 both responses first take a running mean over
    that many edges, which keeps the modulator's dither out of the figure."""
    model = _timing(model, 4)
    transistor = _timing(transistor, 4)
    if model.shape != transistor.shape:
        raise MeasurementError("the two responses differ in length")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and non-zero")
    if not 1 <= average <= model.size // 2:
        raise MeasurementError(f"a running mean over {average} of {model.size} edges")
    kernel = np.ones(average) / average
    difference = np.convolve(model - transistor, kernel, mode="valid")
    return float(100 * np.sqrt(np.mean(difference ** 2)) / abs(step))


# Spectra in groups of bins

def band_groups(frequency, low, high, least=64, per_decade=10):
    """Index ranges (start, stop) that split the bins from low to high into groups.

    A group spans about 1/per_decade of a decade and at least least bins, so
    low frequencies get groups of equal width and high ones groups of equal
    ratio. A short last group is merged into the one before."""
    frequency = np.asarray(frequency, dtype=float)
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if inside.size < least:
        raise MeasurementError(f"fewer than {least} bins between {low:.3g} and {high:.3g} Hz")
    start, end = int(inside[0]), int(inside[-1]) + 1
    groups = []
    while start < end:
        stop = max(start + least, int(np.searchsorted(frequency, frequency[start] * 10 ** (1 / per_decade))))
        if end - stop < least:
            stop = end
        groups.append((start, stop))
        start = stop
    return groups


def grouped_psd(deviation, rate, low=10e3, high=50e6, least=64, per_decade=10):
    """timing_psd averaged over band_groups, as (centre, width, density).

    The sum of density times width is the square of integrated_jitter over
    the same band."""
    if not 0 < low < high <= rate / 2:
        raise MeasurementError("need 0 < low < high <= rate / 2")
    frequency, density = timing_psd(deviation, rate)
    resolution = frequency[1]
    if low < 4 * resolution:
        raise MeasurementError(f"record too short: {resolution:.3g} Hz bins for a band from {low:.3g} Hz")
    groups = band_groups(frequency, low, high, least, per_decade)
    centre = np.array([np.sqrt(frequency[start] * frequency[stop - 1]) for start, stop in groups])
    width = np.array([(stop - start) * resolution for start, stop in groups])
    average = np.array([np.mean(density[start:stop]) for start, stop in groups])
    return centre, width, average


def signed_root(power):
    """Square root that keeps the sign, for a difference of squares that can come out negative."""
    if not np.isfinite(power):
        raise MeasurementError("power difference is not finite")
    return float(np.sign(power) * np.sqrt(abs(power)))
