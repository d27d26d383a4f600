"""Edge-by-edge model of the bang-bang loop around the LC tank."""

import copy
from dataclasses import dataclass, field, replace

import numpy as np

from txpll.loop_reference import FRACTION_BITS, Gains, LoopLogic
from txpll.tank import COARSE_BITS, FINE_UNITS, TankParameters, tank_frequency

DIVISION = 32
REFERENCE_PERIOD = 10e-9
WORD_UNIT = 1 << FRACTION_BITS

# From ckv32 at the retime block to its outputs, 352.9 ps in the retime bench
# at tt (signoff sim signoff/txpll.toml retime --corner tt, commit a153ebc,
# schematic). It only places the bank switching inside the DCO cycle, where
# 100 ps is a third of one of the 32 periods, so we keep the one value.
RETIME_DELAY = 353e-12

# Half inductance of the coil as drawn in circuits/coil.spice
COIL_INDUCTANCE = 1e-9


@dataclass(frozen=True)
class LoopParameters:
    """One corner's loop: the tank, the band in use and the timing of the blocks around it.

    divider_delay runs from a DCO (ck_div) edge to the ckv32 edge that it makes,
    pd_offset is the ckv32-minus-REF skew at which the detector's decision
    flips, and retime_delay runs from a ckv32 edge to the bank switching."""

    tank: TankParameters
    coarse_code: int
    divider_delay: float
    pd_offset: float
    retime_delay: float
    pd_resolution: float = 0.0
    reference_period: float = REFERENCE_PERIOD
    gains: Gains = field(default_factory=Gains)

    def __post_init__(self):
        if not 0 <= self.coarse_code < 2 ** COARSE_BITS:
            raise ValueError(f"coarse code {self.coarse_code} out of range")
        delay = self.divider_delay + self.retime_delay
        if not (0 <= delay < self.reference_period / 2 and self.pd_resolution >= 0):
            raise ValueError("divider and retime delays must be positive and well inside a reference cycle")

    @property
    def dco_period(self):
        return self.reference_period / DIVISION


@dataclass(frozen=True)
class RandomSources:
    """Random noise per corner, all zero by default.

    dco_dbc is the free-running DCO's phase noise in dBc/Hz at 1 MHz offset in
    its 1/f^2 region, with a flicker corner in Hz. The rest are white rms
    jitter in seconds: on each REF edge, on each ckv32 edge (divider), at the
    detector's decision and on each ck_ser edge (buffer)."""

    dco_dbc: float = None
    flicker_corner: float = 0.0
    reference: float = 0.0
    divider: float = 0.0
    detector: float = 0.0
    buffer: float = 0.0


NOISELESS = RandomSources()


def measured_sources(noise):
    """RandomSources from the noise bench's NoiseSources."""
    return RandomSources(dco_dbc=noise.dco_dbc_at_1mhz, flicker_corner=noise.dco_flicker_corner_hz,
                         reference=noise.reference_jitter_s, divider=noise.divider_jitter_s,
                         detector=noise.pd_jitter_s, buffer=noise.buffer_jitter_s)


def white_period_jitter(dco_dbc, carrier, offset=1e6):
    """Rms jitter of each DCO period that gives dco_dbc at offset in the 1/f^2 region.

    The phase of white period jitter is a random walk with L(f) = f0^3 sigma^2 / f^2."""
    return float(np.sqrt(10 ** (dco_dbc / 10) * offset ** 2 / carrier ** 3))


def dco_period_noise(count, sources, carrier, rng):
    """Per-period DCO jitter: white from the 1/f^2 level, with 1/f frequency noise below the flicker corner."""
    if sources.dco_dbc is None:
        return np.zeros(count)
    sigma = white_period_jitter(sources.dco_dbc, carrier)
    white = rng.standard_normal(count)
    if sources.flicker_corner <= 0:
        return sigma * white
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / carrier)
    spectrum[0] = 0
    spectrum[1:] *= np.sqrt(sources.flicker_corner / frequency[1:])
    return sigma * (white + np.fft.irfft(spectrum, count))


def word_capacitance(tank, coarse_code, code):
    """Tank capacitance at a fractional fine code, along the count curve."""
    curve = tank.fine_curve
    code = np.clip(np.asarray(code, dtype=float), 0, FINE_UNITS)
    return tank.fixed + tank.coarse_capacitance(coarse_code) + np.interp(code, np.arange(FINE_UNITS + 1), curve)


def code_frequency(tank, coarse_code, code):
    return tank_frequency(tank.inductance, 0.0, word_capacitance(tank, coarse_code, code))


def centre_code(tank, coarse_code, target):
    """Fractional fine code at which the band reaches target, or None outside the bank."""
    codes = np.linspace(0, FINE_UNITS, 16 * 128 + 1)
    frequency = code_frequency(tank, coarse_code, codes)
    if not frequency[-1] <= target <= frequency[0]:
        return None
    return float(np.interp(target, frequency[::-1], codes[::-1]))


def choose_band(tank, target, middle=7.5):
    """Coarse code whose centre code lies nearest middle, with that code."""
    found = [(code, centre_code(tank, code, target)) for code in range(2 ** COARSE_BITS)]
    found = [(code, centre) for code, centre in found if centre is not None]
    if not found:
        raise ValueError(f"no band reaches {target:.6g} Hz")
    return min(found, key=lambda band: abs(band[1] - middle))


def band_tank(frequency, gain, code, span=3, inductance=COIL_INDUCTANCE):
    """Tank of equal fine units for one band, from two oscillator runs of it.

    The band runs at frequency at fine code and gain Hz a unit slower span
    units higher. Over a few units the inductance only bends the line a
    little, so the coil's own value serves. The coarse bits stay off at
    coarse code 0."""
    if not (gain > 0 and frequency - span * gain > 0 and 0 <= code <= FINE_UNITS - span):
        raise ValueError("the band needs a positive gain and both codes inside the fine bank")
    low, high = (1 / (inductance * (2 * np.pi * f) ** 2) for f in (frequency, frequency - span * gain))
    unit = (high - low) / span
    return TankParameters(inductance, low - code * unit, (unit,) * COARSE_BITS, (unit,) * FINE_UNITS)


def centred_tank(tank, coarse_code, code, frequency):
    """The tank with its fixed part moved so that the band runs at frequency at a fractional fine code.

    The inductance, the coarse and fine steps and the units' mismatch stay as
    they are, so the band keeps its fine gain."""
    wanted = 1 / (tank.inductance * (2 * np.pi * frequency) ** 2)
    return replace(tank, fixed=tank.fixed + wanted - float(word_capacitance(tank, coarse_code, code)))


def _pattern_periods(tank, coarse_code):
    """Tank period for each of the 65536 unit patterns."""
    patterns = np.arange(1 << FINE_UNITS)
    bits = (patterns[:, None] >> np.arange(FINE_UNITS)) & 1
    capacitance = (tank.fixed + tank.coarse_capacitance(coarse_code) + tank.fine_curve[bits.sum(axis=1)]
                   + bits @ np.asarray(tank.deviation))
    return 2 * np.pi * np.sqrt(tank.inductance * capacitance)


def _word_periods(tank, coarse_code):
    """Tank period for each 4.7 tuning word, as a continuous code with no mismatch."""
    capacitance = word_capacitance(tank, coarse_code, np.arange(1 << 11) / WORD_UNIT)
    return 2 * np.pi * np.sqrt(tank.inductance * capacitance)


@dataclass(frozen=True)
class LogicState:
    """The logic just before one ckv32 edge.

    logic has taken every edge before this one. bank is the f_sel pattern
    that the retime flops hold from the edge before, with bank_word its
    tuning word, and early is the detector's decision at the edge before,
    which the logic takes at this edge."""

    logic: LoopLogic
    bank: int
    bank_word: int
    early: int


@dataclass
class Run:
    """Edge times of a model run, as deviations from the ideal grid in seconds.

    reference and clock hold one entry per reference cycle (REF and ckv32),
    dco one per DCO edge, and dco_word the same edges had the bank followed
    the tuning word exactly, so dco - dco_word is the modulator's part."""

    parameters: LoopParameters
    reference: np.ndarray
    clock: np.ndarray
    early: np.ndarray
    words: np.ndarray
    counts: np.ndarray
    fine_gear: np.ndarray
    dco: np.ndarray
    dco_word: np.ndarray
    output: np.ndarray

    @property
    def phase_error(self):
        """ckv32 minus REF, less the detector's offset, at each reference edge."""
        return self.clock - self.reference - self.parameters.pd_offset

    @property
    def dco_rate(self):
        return DIVISION / self.parameters.reference_period


def _cycle_periods(old, new, switch, count=DIVISION):
    """Periods of one reference cycle whose bank changes from period old to new at time switch.

    The DCO period in which the bank switches is split at the switching
    point, the rest running at the old rate and the rest at the new."""
    index = np.minimum((switch // old).astype(int), count - 1)
    before = switch - index * old
    position = np.arange(count)[None, :]
    periods = np.where(position < index[:, None], old[:, None], new[:, None])
    split = before + (1 - before / old) * new
    periods[np.arange(old.size), index] = split
    return periods


def simulate(parameters, reference_offsets, sources=NOISELESS, seed=1, start_error=0.0, preset_code=None,
             dither=True, open_loop=False, start_fine=False, state=None, forced=()):
    """Run the loop for one reference cycle per entry of reference_offsets (REF edge deviations, s).

    The logic starts from reset with its integrator preset to preset_code
    (the band's centre code by default) and the fine bank at the preset's
    integer part, in the acquisition gear or with start_fine in the fine gear.
    Given a LogicState it starts from that state instead, which it leaves
    untouched. ckv32 starts start_error after the detector's flip point.
    The logic takes the decisions in forced in place of the detector's at
    the first edges. With open_loop the filter's gains are zero, so the word
    stays at the preset and only the modulator and DWA move the bank."""
    reference_offsets = np.asarray(reference_offsets, dtype=float)
    cycles = reference_offsets.size
    tank = parameters.tank
    period = parameters.dco_period
    rng = np.random.default_rng(seed)
    forced = [int(bool(decision)) for decision in forced]
    if len(forced) > cycles:
        raise ValueError(f"{len(forced)} forced decisions for a run of {cycles} cycles")

    if state is None:
        if preset_code is None:
            preset_code = centre_code(tank, parameters.coarse_code, 1 / period)
            if preset_code is None:
                raise ValueError("the band does not reach the target")
        preset = int(round(preset_code * WORD_UNIT))
        gains = Gains(0, 0, 0, 0, 0) if open_loop else parameters.gains
        logic = LoopLogic(parameters.coarse_code, preset, gains=gains, dither=dither, start_fine=start_fine)
    else:
        if open_loop or preset_code is not None:
            raise ValueError("a run from a logic state takes that state's presets and gains")
        logic = copy.deepcopy(state.logic)
        preset = logic.integ_preset

    # noise drawn up front, one stream each
    reference_noise = sources.reference * rng.standard_normal(cycles)
    divider_noise = sources.divider * rng.standard_normal(cycles)
    detector_noise = sources.detector * rng.standard_normal(cycles)
    dco_noise = dco_period_noise(cycles * DIVISION, sources, 1 / period, rng).reshape(cycles, DIVISION)
    buffer_noise = sources.buffer * rng.standard_normal(cycles * DIVISION)
    coin = rng.integers(0, 2, cycles)
    dco_noise_sum = dco_noise.sum(axis=1)

    pattern_period = _pattern_periods(tank, parameters.coarse_code)
    word_period = _word_periods(tank, parameters.coarse_code)
    reference = reference_offsets + reference_noise
    switch_delay = parameters.divider_delay + divider_noise + parameters.retime_delay

    clock = np.empty(cycles)
    early = np.zeros(cycles, dtype=int)
    words = np.full(cycles, preset)
    counts = np.zeros(cycles, dtype=int)
    gear = np.zeros(cycles, dtype=bool)
    old_pattern = np.empty(cycles, dtype=int)
    new_pattern = np.empty(cycles, dtype=int)
    old_word = np.empty(cycles, dtype=int)
    new_word = np.empty(cycles, dtype=int)

    if state is None:
        bank = logic.f_sel
        bank_word = preset & ~(WORD_UNIT - 1)
        waiting, waiting_word = bank, bank_word
        previous_early = 0
    else:
        bank, bank_word = state.bank, state.bank_word
        waiting = logic.f_sel
        waiting_word = logic.word if logic.word is not None else preset & ~(WORD_UNIT - 1)
        previous_early = int(state.early)
    first = parameters.pd_offset + start_error - parameters.divider_delay
    dco_time = first
    offset, resolution = parameters.pd_offset, parameters.pd_resolution
    for k in range(cycles):
        clock[k] = dco_time + parameters.divider_delay + divider_noise[k]

        # retime takes the word of the logic's last edge; the logic then clocks
        captured, captured_word = waiting, waiting_word
        waiting = logic.clock(0 if open_loop else previous_early)
        if logic.word is not None:
            waiting_word = logic.word
            words[k], counts[k] = logic.word, logic.count
        else:
            counts[k] = bin(waiting).count("1")
        gear[k] = logic.filter.fine_gear

        # detector
        skew = clock[k] - reference[k] + detector_noise[k] - offset
        decision = int(skew > 0)
        if resolution > 0 and abs(skew) < resolution / 2:
            decision = int(coin[k])
        if k < len(forced):
            decision = forced[k]
        early[k] = previous_early = decision

        # this cycle's 32 DCO periods, the bank switching at the retime point
        old_pattern[k], new_pattern[k] = bank, captured
        old_word[k], new_word[k] = bank_word, captured_word
        old, new = pattern_period[bank], pattern_period[captured]
        switch = switch_delay[k]
        index = min(int(switch // old), DIVISION - 1)
        before = switch - index * old
        length = index * old + before + (1 - before / old) * new + (DIVISION - 1 - index) * new
        dco_time += length - parameters.reference_period + dco_noise_sum[k]
        bank, bank_word = captured, captured_word

    # every DCO edge, built afterwards from the same periods
    periods = _cycle_periods(pattern_period[old_pattern], pattern_period[new_pattern], switch_delay)
    ideal = _cycle_periods(word_period[old_word], word_period[new_word], switch_delay)
    deviation = (periods - period + dco_noise).ravel()
    word_deviation = (ideal - period).ravel()
    dco = first + np.concatenate(([0.0], np.cumsum(deviation)[:-1]))
    dco_word = first + np.concatenate(([0.0], np.cumsum(word_deviation)[:-1]))
    return Run(parameters, reference, clock, early, words, counts, gear, dco, dco_word, dco + buffer_noise)


def sinusoidal_reference(cycles, amplitude, frequency, period=REFERENCE_PERIOD, start=0):
    """REF edge deviations with sinusoidal phase modulation from cycle start on."""
    n = np.arange(cycles)
    return np.where(n >= start, amplitude * np.sin(2 * np.pi * frequency * (n - start) * period), 0.0)


def stepped_reference(cycles, step, at):
    """REF edge deviations with a phase step of step seconds at cycle at (REF later for a positive step)."""
    return np.where(np.arange(cycles) >= at, step, 0.0)


def frequency_stepped_reference(cycles, offset, at, period=REFERENCE_PERIOD):
    """REF edge deviations when the REF frequency moves by offset (a fraction, 1e-6 for 1 ppm) at cycle at."""
    elapsed = np.maximum(np.arange(cycles) - at, 0)
    return -offset / (1 + offset) * period * elapsed
