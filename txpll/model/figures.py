"""Loop figures from model runs: jitter transfer, jitter budget, lock records, phase step, drift hold."""

from dataclasses import dataclass, replace

import numpy as np

from txpll.loop_reference import EXTRA_BITS, HIGH_LIMIT, LOW_LIMIT
from txpll.model import spectra
from txpll.model.lock import target_shift
from txpll.model.loop import (DIVISION, NOISELESS, WORD_UNIT, RandomSources, code_frequency, simulate,
                              sinusoidal_reference, stepped_reference)
from txpll.measure import MeasurementError

SETTLE_CYCLES = 1500
JITTER_CYCLES = 1 << 16
JITTER_BAND = (10e3, 50e6)

# Jitter-transfer stimuli, REF phase amplitude and record length, with every
# random source in. The record grows as the amplitude falls so that the tone
# stands about as far above the loop's own jitter at each amplitude.
TRANSFER_STIMULI = ((0.3e-12, 65536), (1e-12, 8192), (3e-12, 4096))
TRANSFER_FREQUENCIES = (0.1e6, 0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.4e6, 2.0e6, 2.8e6, 4.0e6, 5.6e6, 8.0e6, 11e6, 16e6)
TRANSFER_CYCLES = 4096
TRANSFER_SEEDS = (1, 2)

# The bandwidth window of 1 to 4 MHz is symmetric in log frequency about
# 2 MHz, so the bandwidth farthest from 2 MHz in ratio is the one nearest to
# leaving it
BANDWIDTH_MIDDLE = 2e6

# Lock records
LOCK_CYCLES = 1 << 17
LOCK_WINDOW = 64
LOCK_CODES = (4.0, 11.0)
COUNT_SLACK = 2
FLICKER_FACTOR = 3
LOCK_SEED = 1
WANDER_AMPLITUDE = 3e-12

# Phase step
STEP = 10e-12
STEP_BEFORE = 20
STEP_WINDOW = 40


@dataclass(frozen=True)
class Transfer:
    """Jitter transfer at one REF modulation amplitude, from the records that held the fine gear.

    A point none of whose records held the fine gear has no gain (NaN), and
    then the transfer has no bandwidth or peaking either (NaN). left_fine
    counts the records that left the fine gear, which count as lock drops."""

    amplitude: float
    frequencies: np.ndarray
    gain_db: np.ndarray
    bandwidth: float
    peaking: float
    left_fine: int

    @property
    def complete(self):
        return bool(np.all(np.isfinite(self.gain_db)))


def in_fine_gear(run, start=SETTLE_CYCLES):
    """Whether the loop held the fine gear at every reference edge from start on."""
    return bool(np.all(run.fine_gear[start:]))


def transfer_point(parameters, frequency, amplitude, sources, seed, cycles=TRANSFER_CYCLES):
    """Complex REF-to-ckv32 transfer at one modulation frequency, moved onto a whole number of periods,
    and whether the loop stayed in the fine gear under the modulation."""
    rate = 1 / parameters.reference_period
    periods = max(2, round(frequency * cycles / rate))
    frequency = periods * rate / cycles
    total = SETTLE_CYCLES + cycles
    stimulus = sinusoidal_reference(total, amplitude, frequency, parameters.reference_period, start=SETTLE_CYCLES)
    run = simulate(parameters, stimulus, sources, seed=seed)
    window = slice(SETTLE_CYCLES, total)
    output = spectra.tone(run.clock[window], rate, frequency)
    applied = spectra.tone(stimulus[window], rate, frequency)
    return frequency, output / applied, in_fine_gear(run)


def jitter_transfer(parameters, amplitude, sources, cycles=TRANSFER_CYCLES, frequencies=TRANSFER_FREQUENCIES,
                    seeds=TRANSFER_SEEDS):
    """Jitter transfer of the fine gear at one REF modulation amplitude, averaged over the seeds
    whose records held the fine gear, with its bandwidth, its peaking and the number of records that left it."""
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"REF modulation amplitude {amplitude} is not positive")
    used, gains, left = [], [], 0
    for frequency in frequencies:
        points = [transfer_point(parameters, frequency, amplitude, sources, seed, cycles) for seed in seeds]
        kept = [point[1] for point in points if point[2]]
        used.append(points[0][0])
        gains.append(20 * np.log10(abs(np.mean(kept))) if kept else np.nan)
        left += len(points) - len(kept)
    bandwidth, peaking = np.nan, np.nan
    if all(np.isfinite(gains)):
        bandwidth, peaking = spectra.bandwidth_and_peaking(used, gains)
    return Transfer(amplitude, np.array(used), np.array(gains), bandwidth, peaking, left)


def worst_transfer(transfers, middle=BANDWIDTH_MIDDLE):
    """The bandwidth farthest from middle in ratio and the largest peaking over transfers at several amplitudes."""
    transfers = list(transfers)
    if not transfers:
        raise MeasurementError("no jitter transfer to judge")
    missing = [f"{frequency / 1e6:.3g} MHz at {transfer.amplitude * 1e12:g} ps" for transfer in transfers
               for frequency, gain in zip(transfer.frequencies, transfer.gain_db) if not np.isfinite(gain)]
    if missing:
        raise MeasurementError("no record held the fine gear at " + ", ".join(missing))
    bandwidths = [transfer.bandwidth for transfer in transfers]
    peakings = [transfer.peaking for transfer in transfers]
    if not all(np.isfinite(value) and value > 0 for value in bandwidths) or not all(map(np.isfinite, peakings)):
        raise MeasurementError("every transfer needs a finite positive bandwidth and a finite peaking")
    bandwidth = max(bandwidths, key=lambda value: abs(np.log(value / middle)))
    return float(bandwidth), float(max(peakings))


RANDOM_PARTS = ("dco", "reference", "divider", "detector", "buffer")
JITTER_SEEDS = (1, 2, 3)


def alone(sources, part):
    """The one random source named by part, with every other one at zero."""
    if part == "dco":
        return RandomSources(dco_dbc=sources.dco_dbc, flicker_corner=sources.flicker_corner)
    if part not in RANDOM_PARTS:
        raise ValueError(f"no random source called {part}")
    return RandomSources(**{part: getattr(sources, part)})


@dataclass(frozen=True)
class Budget:
    """Jitter at ck_ser over the band by cause, in seconds, with the spectra behind it.

    total comes from runs with every source. limit_cycle is the noiseless
    loop seen through the tuning word, as if the bank followed it exactly,
    and modulator is what the whole-unit steps add to that. Each random part
    is what its source adds in quadrature to the noiseless run when it runs
    alone. That can come out negative, since noise at the detector lowers a
    bang-bang loop's gain and can shrink the limit cycle, so the sign is kept.
    spectra holds each part's density (s^2/Hz) in the groups of frequency and
    width, a random part as its runs less the noiseless run. used and dropped
    count the random records that held the fine gear throughout and those
    that left it, which are not lock figures and stay out of the densities."""

    total: float
    parts: dict
    frequency: np.ndarray
    width: np.ndarray
    spectra: dict
    used: int
    dropped: int


def jitter_budget(parameters, sources, seeds=JITTER_SEEDS, cycles=JITTER_CYCLES, band=JITTER_BAND):
    """Jitter budget in lock, every random run repeated over seeds and its density averaged
    over the records that held the fine gear."""
    stimulus = np.zeros(SETTLE_CYCLES + cycles)
    settled = slice(SETTLE_CYCLES * DIVISION, None)

    # noiseless run
    quiet = simulate(parameters, stimulus)
    if not in_fine_gear(quiet):
        raise MeasurementError("the noiseless jitter record left the fine gear")
    rate = quiet.dco_rate
    word = quiet.dco_word[settled]
    frequency, width, noiseless = spectra.grouped_psd(quiet.output[settled], rate, *band)
    densities = {"limit_cycle": spectra.grouped_psd(word, rate, *band)[2],
                 "modulator": spectra.grouped_psd(quiet.dco[settled] - word, rate, *band)[2]}
    parts = {name: float(np.sqrt(np.sum(density * width))) for name, density in densities.items()}
    records = {"used": 0, "dropped": 0}

    def averaged(chosen, name):
        runs = [simulate(parameters, stimulus, chosen, seed=seed) for seed in seeds]
        kept = [run.output[settled] for run in runs if in_fine_gear(run)]
        records["used"] += len(kept)
        records["dropped"] += len(runs) - len(kept)
        if not kept:
            raise MeasurementError(f"every {name} jitter record left the fine gear")
        return np.mean([spectra.grouped_psd(run, rate, *band)[2] for run in kept], axis=0)

    # each source alone, then all together
    for part in RANDOM_PARTS:
        densities[part] = averaged(alone(sources, part), part) - noiseless
        parts[part] = spectra.signed_root(np.sum(densities[part] * width))
    densities["total"] = averaged(sources, "total")
    total = float(np.sqrt(np.sum(densities["total"] * width)))
    return Budget(total, parts, frequency, width, densities, records["used"], records["dropped"])


def write_spectra(budget, path, carrier):
    """The budget's densities as a table, total first, for the plot of phase noise by source."""
    names = ["total", "limit_cycle", "modulator", *RANDOM_PARTS]
    columns = [budget.frequency, budget.width] + [budget.spectra[name] for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e",
               header=f"carrier_hz {carrier:g}, densities in s^2/Hz\nfrequency_hz width_hz " + " ".join(names))


@dataclass(frozen=True)
class LockRecord:
    """Fine-gear exits and lock drops over one record in lock.

    An exit is a step from the fine gear down to the middle gear. A drop is a
    window of 64 reference cycles that breaks a loss rule: its mean fine code
    lies outside 4 to 11, its summed count lies more than 2 from 2048, or a
    run of 64 words at a clamp ends in it."""

    exits: int
    drops: int
    cycles: int


def gear_exits(fine_gear):
    """Steps out of the fine gear in a sequence of fine-gear flags."""
    fine = np.asarray(fine_gear)
    if fine.ndim != 1 or fine.size < 2 or fine.dtype != bool:
        raise MeasurementError("fine-gear flags must be a 1-D boolean sequence of two or more cycles")
    return int(np.count_nonzero(fine[:-1] & ~fine[1:]))


def summed_counts(dco_edges, reference_edges, window=LOCK_WINDOW):
    """DCO edges counted over each window of reference cycles, between its first REF edge and the next window's."""
    dco_edges = np.asarray(dco_edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    for name, edges in (("DCO", dco_edges), ("REF", reference_edges)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"{name} edge times must be finite and rising")
    boundaries = reference_edges[::window]
    if boundaries.size < 2:
        raise MeasurementError(f"fewer than {window + 1} REF edges for one window")
    if boundaries[0] < dco_edges[0] or boundaries[-1] > dco_edges[-1]:
        raise MeasurementError("the DCO edges do not cover the REF windows")
    return np.diff(np.searchsorted(dco_edges, boundaries, side="right"))


def lost_windows(words, counts, window=LOCK_WINDOW, codes=LOCK_CODES, slack=COUNT_SLACK):
    """Flags of the windows that break a loss rule, from the 4.7 tuning word at each reference
    cycle and the summed count of each window."""
    words = np.asarray(words)
    counts = np.asarray(counts)
    if words.ndim != 1 or counts.ndim != 1 or counts.size == 0 or words.size != counts.size * window:
        raise MeasurementError(f"need {window} words for each summed count")
    if not np.issubdtype(words.dtype, np.integer) or words.min() < 0 or words.max() >= 1 << 11:
        raise MeasurementError("tuning words must be 11-bit integers")
    mean = words.reshape(-1, window).mean(axis=1) / WORD_UNIT
    off_code = (mean < codes[0]) | (mean > codes[1])
    off_count = np.abs(counts - window * DIVISION) > slack

    # Run of words at a clamp, counted cycle by cycle
    clamped = (words == LOW_LIMIT >> EXTRA_BITS) | (words == HIGH_LIMIT >> EXTRA_BITS)
    position = np.arange(words.size)
    last_free = np.maximum.accumulate(np.where(clamped, -1, position))
    held = (position - last_free) >= window
    return off_code | off_count | held.reshape(-1, window).any(axis=1)


def edge_times(run):
    """Absolute REF and DCO edge times of a model run."""
    reference = np.arange(run.reference.size) * run.parameters.reference_period + run.reference
    dco = np.arange(run.dco.size) * run.parameters.dco_period + run.dco
    return reference, dco


def lock_record(parameters, sources, cycles=LOCK_CYCLES, seed=LOCK_SEED, reference=None):
    """Fine-gear exits and lock drops over cycles reference cycles that follow SETTLE_CYCLES from reset.

    reference holds the REF edge deviations of the whole run, settling
    included, and is still by default."""
    total = SETTLE_CYCLES + cycles + 1
    if cycles < LOCK_WINDOW or cycles % LOCK_WINDOW:
        raise MeasurementError(f"a lock record needs a whole number of {LOCK_WINDOW}-cycle windows, not {cycles}")
    reference = np.zeros(total) if reference is None else np.asarray(reference, dtype=float)
    if reference.shape != (total,):
        raise MeasurementError(f"the REF deviations need {total} entries")
    run = simulate(parameters, reference, sources, seed=seed)
    if not run.fine_gear[SETTLE_CYCLES - 1]:
        raise MeasurementError(f"the loop has not reached the fine gear {SETTLE_CYCLES} cycles after reset")

    judged = slice(SETTLE_CYCLES, SETTLE_CYCLES + cycles)
    exits = gear_exits(run.fine_gear[SETTLE_CYCLES - 1:SETTLE_CYCLES + cycles])
    reference_edges, dco_edges = edge_times(run)
    counts = summed_counts(dco_edges, reference_edges[SETTLE_CYCLES:total])
    drops = int(np.count_nonzero(lost_windows(run.words[judged], counts)))
    return LockRecord(exits, drops, cycles)


def worst_landing(landings, limits=LOCK_CODES):
    """The landing nearest its own loss limit, of the mean fine codes at which lock sweep cases held the target."""
    landings = np.asarray(landings, dtype=float)
    if landings.ndim != 1 or landings.size == 0 or not np.all(np.isfinite(landings)):
        raise MeasurementError("need one or more finite landings")
    if np.any((landings <= limits[0]) | (landings >= limits[1])):
        raise MeasurementError(f"a landing lies outside the loss limits {limits[0]:g} to {limits[1]:g}")
    margins = np.minimum(landings - limits[0], limits[1] - landings)
    return float(landings[np.argmin(margins)])


def wander_frequency(transfers, amplitude=WANDER_AMPLITUDE):
    """Modulation frequency of the largest gain of the jitter transfer at amplitude."""
    found = [transfer for transfer in transfers if np.isclose(transfer.amplitude, amplitude, rtol=1e-9, atol=0)]
    if len(found) != 1:
        raise MeasurementError(f"need exactly one jitter transfer at {amplitude * 1e12:g} ps, not {len(found)}")
    transfer = found[0]
    if not transfer.complete:
        raise MeasurementError(f"the transfer at {amplitude * 1e12:g} ps has a point with no fine-gear record, "
                               "so its largest gain is unknown")
    return float(transfer.frequencies[np.argmax(transfer.gain_db)])


def landed(parameters, code):
    """The loop with the tank's fixed capacitance moved so that the target needs mean fine code code in its band."""
    tank = parameters.tank
    shift = target_shift(tank, parameters.coarse_code, code, 1 / parameters.dco_period)
    return replace(parameters, tank=replace(tank, fixed=tank.fixed + shift))


def wander_record(parameters, sources, landing, frequency, amplitude=WANDER_AMPLITUDE, cycles=LOCK_CYCLES,
                  seed=LOCK_SEED):
    """Lock record from a landing code, with REF wandering by amplitude at frequency over the judged cycles."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError("the REF wander needs a positive amplitude and frequency")
    total = SETTLE_CYCLES + cycles + 1
    reference = sinusoidal_reference(total, amplitude, frequency, parameters.reference_period, start=SETTLE_CYCLES)
    return lock_record(landed(parameters, landing), sources, cycles, seed, reference)


def lock_drops(records, transfers):
    """Row lock_drops: exits and drops over the lock records, and the jitter-transfer records that left the fine gear."""
    return (sum(record.exits + record.drops for record in records)
            + sum(transfer.left_fine for transfer in transfers))


def _step_run(parameters, step, sources, seed, before, window):
    """ckv32 phase after the step from its mean over the cycles before, and the gear over both."""
    total = SETTLE_CYCLES + window
    run = simulate(parameters, stepped_reference(total, step, SETTLE_CYCLES), sources, seed=seed)
    baseline = np.mean(run.clock[SETTLE_CYCLES - before:SETTLE_CYCLES])
    return run.clock[SETTLE_CYCLES:total] - baseline, run.fine_gear[SETTLE_CYCLES - before:total]


def phase_step_response(parameters, step=STEP, sources=NOISELESS, seed=1, before=STEP_BEFORE, window=STEP_WINDOW):
    """ckv32 phase after REF steps by step in the fine gear, from its mean over the cycles before.

    Entry n is the ckv32 edge n reference cycles after the first stepped REF
    edge, so the response starts near 0 and settles at step."""
    response, gear = _step_run(parameters, step, sources, seed, before, window)
    if not gear[0]:
        raise MeasurementError("the loop is not in the fine gear before the step")
    return response


def fine_step_response(parameters, step, before, window, seed=1):
    """Noiseless response to a REF step as phase_step_response, and whether the fine gear
    held from before cycles ahead of the step to the window's end."""
    response, gear = _step_run(parameters, step, NOISELESS, seed, before, window)
    return response, bool(np.all(gear))


def start_response(parameters, start_error, preset_code, cycles, settled):
    """ckv32 phase at each reference edge of a start from reset, measured from its mean over the last settled edges.

    The loop starts with its integrator at preset_code and ckv32 start_error
    late of the detector's flip point, as the transistor loop bench starts."""
    if not 0 < settled < cycles:
        raise MeasurementError(f"cannot settle over {settled} of {cycles} edges")
    phase = simulate(parameters, np.zeros(cycles), start_error=start_error, preset_code=preset_code).phase_error
    return phase - np.mean(phase[-settled:])


def hold_degrees(tank, coarse_code, drift, landing, limit):
    """Degrees of temperature change that the fine bank absorbs from a landing code to a loss limit.

    drift is the DCO's frequency change per degree at a fixed code. The loop
    holds the frequency, so the code moves by what the drift takes away."""
    if drift == 0 or not np.isfinite(drift):
        raise MeasurementError("the temperature coefficient must be finite and non-zero")
    reach = code_frequency(tank, coarse_code, limit) - code_frequency(tank, coarse_code, landing)
    degrees = -reach / drift
    return float(degrees)


def drift_hold(tank, coarse_code, drift, low_landing=4.5, high_landing=10.5, low_limit=4.0, high_limit=11.0):
    """Degrees of warming and of cooling that lock survives from the worse accepted landing.

    With a falling drift (Hz per degree) warming lowers the DCO, the loop takes
    units out, and the landing nearest the lower limit is the worst one."""
    falls = drift < 0
    warming = hold_degrees(tank, coarse_code, drift, *((low_landing, low_limit) if falls else (high_landing, high_limit)))
    cooling = hold_degrees(tank, coarse_code, -drift, *((high_landing, high_limit) if falls else (low_landing, low_limit)))
    return warming, cooling
