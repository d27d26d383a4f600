"""Reference of the fine-code modulator and its dither, with spectral checks."""

import numpy as np

NTF_NUMERATOR = (1.0, -3.0, 3.0, -1.0)
NTF_DENOMINATOR = (1.0, -1.0, 0.5, -0.1)

FRACTION_BITS = 7
UNIT = 1 << FRACTION_BITS
STATE_LIMIT = 511
OFFSET_RANGE = (-2, 3)
LFSR_SEED = 0b00001


class MeasurementError(ValueError):
    pass


class Lfsr31:
    """The dither LFSR, one clock at a time."""

    def __init__(self, seed=LFSR_SEED):
        if not 0 < seed < 32:
            raise ValueError("the seed must be a non-zero 5-bit value")
        self.seed = seed
        self.state = seed

    def reset(self):
        self.state = self.seed

    @property
    def bit(self):
        return self.state & 1

    def clock(self):
        feedback = ((self.state >> 4) ^ (self.state >> 2)) & 1
        self.state = ((self.state << 1) | feedback) & 0b11111


def lfsr31(cycles, seed=LFSR_SEED):
    """Dither bits of the 5-bit LFSR, one per cycle, starting from its seed."""
    source = Lfsr31(seed)
    bits = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        bits[n] = source.bit
        source.clock()
    return bits


class Modulator:
    """dsm3 one clock at a time, in the RTL's arithmetic scaled by ten so that it is exact."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.stage1 = self.stage2 = self.stage3 = 0

    def offset(self, fraction, dither):
        """Quantiser output for this cycle's input, before the clock."""
        return (self.scaled(fraction, dither) + 5 * UNIT) // (10 * UNIT)

    def scaled(self, fraction, dither):
        return 10 * (fraction + dither) + 20 * self.stage1 + 15 * self.stage2 + 4 * self.stage3

    def clock(self, fraction, dither):
        """Offset of this cycle; the integrators then take the residue."""
        offset = self.offset(fraction, dither)
        if not OFFSET_RANGE[0] <= offset <= OFFSET_RANGE[1]:
            raise OverflowError(f"offset {offset} outside the quantiser")
        residue = fraction + dither - UNIT * offset
        self.stage1, self.stage2, self.stage3 = (self.stage1 + residue, self.stage2 + self.stage1,
                                                 self.stage3 + self.stage2)
        if max(abs(self.stage1), abs(self.stage2), abs(self.stage3)) > STATE_LIMIT:
            raise OverflowError("integrator beyond ten bits")
        return offset


def dsm3(fractions, dither=None, trace=None):
    """Offsets of the modulator for a sequence of 7-bit fractions.

    With trace a list, the quantiser input in units is appended to it each cycle."""
    fractions = np.asarray(fractions, dtype=np.int64)
    if fractions.ndim != 1 or np.any((fractions < 0) | (fractions >= UNIT)):
        raise ValueError("fractions must be a 1-D sequence of 7-bit codes")
    if dither is None:
        dither = np.zeros_like(fractions)
    dither = np.asarray(dither, dtype=np.int64)
    if dither.shape != fractions.shape or np.any((dither != 0) & (dither != 1)):
        raise ValueError("dither must be one bit per fraction")

    modulator = Modulator()
    offsets = np.empty_like(fractions)
    for n, (fraction, bit) in enumerate(zip(fractions.tolist(), dither.tolist())):
        if trace is not None:
            trace.append(modulator.scaled(fraction, bit) / (10 * UNIT))
        try:
            offsets[n] = modulator.clock(fraction, bit)
        except OverflowError as error:
            raise OverflowError(f"{error} at cycle {n}") from None
    return offsets


def _checked_sequence(sequence, shortest):
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1:
        raise MeasurementError("expected a 1-D sequence")
    if sequence.size < shortest:
        raise MeasurementError(f"need at least {shortest} samples, got {sequence.size}")
    if not np.all(np.isfinite(sequence)):
        raise MeasurementError("sequence holds NaN or infinity")
    return sequence


def noise_slope(sequence, low=1 / 400, high=1 / 40, segment=4096):
    """Slope in dB per decade of the averaged spectrum between two frequencies
    given as fractions of the clock."""
    if not 0 < low < high <= 0.5:
        raise MeasurementError("need 0 < low < high <= 0.5")
    sequence = _checked_sequence(sequence, 4 * segment)
    if np.ptp(sequence) == 0:
        raise MeasurementError("sequence is constant")

    # Averaged periodogram with a Kaiser window of beta 14. Its sidelobes fall
    # far enough that the shaped noise near half the clock does not fill the
    # low bins, which a Hann or Blackman-Harris window lets happen.
    window = np.kaiser(segment, 14.0)
    starts = range(0, sequence.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = sequence[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(segment)

    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 8:
        raise MeasurementError("fewer than eight bins in the band")
    if np.any(power[band] <= 0):
        raise MeasurementError("empty bins in the band")
    slope, _ = np.polyfit(np.log10(frequency[band]), 10 * np.log10(power[band]), 1)
    return float(slope)


def tone_level(sequence, period):
    """Amplitude in dB (re one unit, peak) of the tone at the clock over period."""
    if int(period) != period or period < 3:
        raise MeasurementError("period must be a whole number of cycles, three or more")
    period = int(period)
    sequence = _checked_sequence(sequence, 16 * period)

    # Whole periods only, so a periodic tone falls in a single bin
    length = sequence.size - sequence.size % period
    piece = sequence[:length] - sequence[:length].mean()
    amplitude = 2 * np.abs(np.fft.rfft(piece)[length // period]) / length
    return float(20 * np.log10(max(amplitude, 1e-15)))
