"""Loop figures from model runs: jitter transfer, deterministic and total jitter, phase step, drift hold."""

from dataclasses import dataclass

import numpy as np

from txpll.model import spectra
from txpll.model.loop import (DIVISION, NOISELESS, RandomSources, code_frequency, simulate, sinusoidal_reference,
                              stepped_reference)
from txpll.measure import MeasurementError

SETTLE_CYCLES = 1500
JITTER_CYCLES = 1 << 16
JITTER_BAND = (10e3, 50e6)

# Jitter-transfer stimulus, as the datasheet defines it
TRANSFER_AMPLITUDE = 1e-12
TRANSFER_SOURCES = RandomSources(reference=0.2e-12)
TRANSFER_FREQUENCIES = (0.1e6, 0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.4e6, 2.0e6, 2.8e6, 4.0e6, 5.6e6, 8.0e6, 11e6, 16e6)
TRANSFER_CYCLES = 4096
TRANSFER_SEEDS = (1, 2)

# Phase step
STEP = 10e-12
STEP_BEFORE = 20
STEP_WINDOW = 40


@dataclass(frozen=True)
class Transfer:
    frequencies: np.ndarray
    gain_db: np.ndarray
    bandwidth: float
    peaking: float


def transfer_point(parameters, frequency, amplitude, sources, seed, cycles=TRANSFER_CYCLES):
    """Complex REF-to-ckv32 transfer at one modulation frequency, moved onto a whole number of periods."""
    rate = 1 / parameters.reference_period
    periods = max(2, round(frequency * cycles / rate))
    frequency = periods * rate / cycles
    total = SETTLE_CYCLES + cycles
    stimulus = sinusoidal_reference(total, amplitude, frequency, parameters.reference_period, start=SETTLE_CYCLES)
    run = simulate(parameters, stimulus, sources, seed=seed)
    window = slice(SETTLE_CYCLES, total)
    output = spectra.tone(run.clock[window], rate, frequency)
    applied = spectra.tone(stimulus[window], rate, frequency)
    return frequency, output / applied


def jitter_transfer(parameters, amplitude=TRANSFER_AMPLITUDE, sources=TRANSFER_SOURCES,
                    frequencies=TRANSFER_FREQUENCIES, seeds=TRANSFER_SEEDS):
    """Jitter transfer of the fine gear, averaged over seeds, with its bandwidth and peaking."""
    used, gains = [], []
    for frequency in frequencies:
        points = [transfer_point(parameters, frequency, amplitude, sources, seed) for seed in seeds]
        used.append(points[0][0])
        gains.append(20 * np.log10(abs(np.mean([point[1] for point in points]))))
    bandwidth, peaking = spectra.bandwidth_and_peaking(used, gains)
    return Transfer(np.array(used), np.array(gains), bandwidth, peaking)


@dataclass(frozen=True)
class Jitter:
    """Rms jitter over the band, in seconds."""

    limit_cycle: float
    modulator: float
    total: float


def settled_jitter(parameters, sources=NOISELESS, seed=1, cycles=JITTER_CYCLES, band=JITTER_BAND):
    """Jitter at ck_ser in lock, with the deterministic part split into its two causes.

    limit_cycle is the bang-bang loop with its detector's one-bit decisions,
    seen through the tuning word as if the bank followed it exactly, and
    modulator is what the bank's whole-unit steps add to that. total is the
    output with every source given, random ones included."""
    run = simulate(parameters, np.zeros(SETTLE_CYCLES + cycles), sources, seed=seed)
    settled = slice(SETTLE_CYCLES * DIVISION, None)
    rate = run.dco_rate
    word = run.dco_word[settled]
    quantisation = run.dco[settled] - run.dco_word[settled]
    return Jitter(spectra.integrated_jitter(word, rate, *band),
                  spectra.integrated_jitter(quantisation, rate, *band),
                  spectra.integrated_jitter(run.output[settled], rate, *band))


def phase_step_response(parameters, step=STEP, sources=NOISELESS, seed=1, before=STEP_BEFORE, window=STEP_WINDOW):
    """ckv32 phase after REF steps by step in the fine gear, from its mean over the cycles before.

    Entry n is the ckv32 edge n reference cycles after the first stepped REF
    edge, so the response starts near 0 and settles at step."""
    total = SETTLE_CYCLES + window
    run = simulate(parameters, stepped_reference(total, step, SETTLE_CYCLES), sources, seed=seed)
    if not run.fine_gear[SETTLE_CYCLES - before]:
        raise MeasurementError("the loop is not in the fine gear before the step")
    baseline = np.mean(run.clock[SETTLE_CYCLES - before:SETTLE_CYCLES])
    return run.clock[SETTLE_CYCLES:total] - baseline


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
