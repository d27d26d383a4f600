"""Loop figures from model runs: jitter transfer, jitter budget, phase step, drift hold."""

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
    width, a random part as its runs less the noiseless run."""

    total: float
    parts: dict
    frequency: np.ndarray
    width: np.ndarray
    spectra: dict


def jitter_budget(parameters, sources, seeds=JITTER_SEEDS, cycles=JITTER_CYCLES, band=JITTER_BAND):
    """Jitter budget in lock, every random run repeated over seeds and its density averaged."""
    stimulus = np.zeros(SETTLE_CYCLES + cycles)
    settled = slice(SETTLE_CYCLES * DIVISION, None)

    # noiseless run
    quiet = simulate(parameters, stimulus)
    rate = quiet.dco_rate
    word = quiet.dco_word[settled]
    frequency, width, noiseless = spectra.grouped_psd(quiet.output[settled], rate, *band)
    densities = {"limit_cycle": spectra.grouped_psd(word, rate, *band)[2],
                 "modulator": spectra.grouped_psd(quiet.dco[settled] - word, rate, *band)[2]}
    parts = {name: float(np.sqrt(np.sum(density * width))) for name, density in densities.items()}

    def averaged(chosen):
        runs = [simulate(parameters, stimulus, chosen, seed=seed).output[settled] for seed in seeds]
        return np.mean([spectra.grouped_psd(run, rate, *band)[2] for run in runs], axis=0)

    # each source alone, then all together
    for part in RANDOM_PARTS:
        densities[part] = averaged(alone(sources, part)) - noiseless
        parts[part] = spectra.signed_root(np.sum(densities[part] * width))
    densities["total"] = averaged(sources)
    total = float(np.sqrt(np.sum(densities["total"] * width)))
    return Budget(total, parts, frequency, width, densities)


def write_spectra(budget, path, carrier):
    """The budget's densities as a table, total first, for the plot of phase noise by source."""
    names = ["total", "limit_cycle", "modulator", *RANDOM_PARTS]
    columns = [budget.frequency, budget.width] + [budget.spectra[name] for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e",
               header=f"carrier_hz {carrier:g}, densities in s^2/Hz\nfrequency_hz width_hz " + " ".join(names))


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
