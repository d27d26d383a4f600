#!/usr/bin/env python3
"""Edge-by-edge model at one corner, with its parameters from the block decks at that corner."""

import concurrent.futures
import dataclasses
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import dco, detector, divider, noise
from txpll.measure import MeasurementError
from txpll.model import figures, lock, spectra
from txpll.model.loop import RETIME_DELAY, LoopParameters, centre_code, code_frequency, measured_sources, simulate
from txpll.spice import Corner, SimulationError

# The bias still pulls the frequency by about 0.1 MHz between 5 and 8 ns,
# so the drift runs are longer and read from 8 ns on
TEMPERATURE_STEP = 20.0
HOTTEST = 125.0
DRIFT_START = 8e-9
DRIFT_STOP = 15e-9
TARGET = 3.2e9

PRINTED_PARTS = {"dco": "jitter_dco_ps", "reference": "jitter_reference_ps", "divider": "jitter_divider_ps",
                 "detector": "jitter_pd_ps", "buffer": "jitter_buffer_ps", "limit_cycle": "limit_cycle_ps",
                 "modulator": "modulator_ps"}


def temperature_drift(corner, band):
    """DCO frequency change per degree at the band and fine code 8, from two runs."""
    other = corner.temp + TEMPERATURE_STEP if corner.temp + TEMPERATURE_STEP <= HOTTEST else corner.temp - TEMPERATURE_STEP
    here = dco.oscillator_frequency(corner, band, 8, corner.temp, DRIFT_STOP, DRIFT_START)
    there = dco.oscillator_frequency(corner, band, 8, other, DRIFT_STOP, DRIFT_START)
    return (there - here) / (other - corner.temp), here, there


def measure_noise(corner):
    """Random sources from the noise decks, in a folder of their own since they share names with ours."""
    return noise.measure(dataclasses.replace(corner, folder=corner.folder / "noise"))


def save_transfers(transfers, path):
    rows = [(transfer.amplitude * 1e12, frequency / 1e6, gain)
            for transfer in transfers for frequency, gain in zip(transfer.frequencies, transfer.gain_db)]
    np.savetxt(path, np.array(rows), header="amplitude_ps modulation_mhz gain_db", fmt="%.4f")


def save_model(path, parameters, sources, landed, landing, wander):
    """The fitted loop beside tank.json, so that a script can rerun the model at this corner."""
    data = {"coarse_code": parameters.coarse_code, "divider_delay": parameters.divider_delay,
            "pd_offset": parameters.pd_offset, "retime_delay": parameters.retime_delay,
            "sources": dataclasses.asdict(sources), "landings": [float(code) for code in landed],
            "worst_landing": landing, "wander_frequency": wander}
    path.write_text(json.dumps(data, indent=1) + "\n")


def amplitude_name(amplitude):
    return f"{amplitude * 1e15:.0f}fs"


def save_lock_cases(results, path):
    lines = ["case locked lock_time_us coarse moves"]
    lines += [f"{result.name} {int(result.locked)} {result.lock_time * 1e6:.3f} {result.coarse} {result.moves}"
              for result in results]
    path.write_text("\n".join(lines) + "\n")


def main():
    began = time.monotonic()
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # block runs, with the RTL's cold starts around the fitted tank beside them
    tank, band, measured = dco.fit_corner_tank(corner, TARGET)
    fit_error = max(abs(code_frequency(tank, code, unit) - frequency) for (code, unit), frequency in measured.items())
    (corner.folder / "tank.json").write_text(tank.to_json())
    centre = centre_code(tank, band, TARGET)
    cases = lock.sweep_cases(tank, band, centre)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(lock.run_sweep, tank, cases, corner.folder / "lock")
        pd_figures = detector.measure(corner)
        # The buffer's own delay is left out, since it only moves the locked phase
        clock_delay = divider.ripple_delay(corner)
        drift, _, _ = temperature_drift(corner, band)
        lock_results = sweep.result()
    parameters = LoopParameters(tank, band, clock_delay, pd_figures["offset"], RETIME_DELAY)
    save_lock_cases(lock_results, corner.folder / "lock_cases.txt")
    slowest, missed = lock.worst_lock(lock_results)

    measured_noise = measure_noise(corner)
    sources = measured_sources(measured_noise)

    # model runs
    transfers = [figures.jitter_transfer(parameters, amplitude, sources, cycles)
                 for amplitude, cycles in figures.TRANSFER_STIMULI]
    transfer_left = sum(transfer.left_fine for transfer in transfers)
    try:
        bandwidth, peaking = figures.worst_transfer(transfers)
    except MeasurementError as error:
        bandwidth = peaking = None
        print(f"No bandwidth or peaking, since {error}.")
    print(f"Bandwidth and peaking come only from transfer records that held the fine gear: {transfer_left} of "
          f"{len(transfers) * len(figures.TRANSFER_FREQUENCIES) * len(figures.TRANSFER_SEEDS)} left it and count "
          "under lock_drops.")

    # lock records from the worst landing that band confirmation kept in the sweep
    landed = lock.landings(tank, cases, lock_results)
    landing = figures.worst_landing(landed)
    tripled = dataclasses.replace(sources, flicker_corner=figures.FLICKER_FACTOR * sources.flicker_corner)
    try:
        wander = figures.wander_frequency(transfers)
    except MeasurementError as error:
        wander, records = None, None
        print(f"No lock records and so no lock_drops, since {error}.")
    if wander is not None:
        records = {name: figures.wander_record(parameters, chosen, landing, wander)
                   for name, chosen in (("measured", sources), ("tripled", tripled))}
    try:
        budget = figures.jitter_budget(parameters, sources)
        figures.write_spectra(budget, corner.folder / "jitter_spectra.txt", TARGET)
        judged = (f"Jitter comes only from records that held the fine gear throughout: {budget.used} used, "
                  f"{budget.dropped} dropped for leaving it.")
    except MeasurementError as error:
        budget = None
        judged = f"No jitter figure, since {error}; a record that left the fine gear is not a lock figure."
    warming, cooling = figures.drift_hold(tank, band, drift, min(landed), max(landed))
    save_model(corner.folder / "model.json", parameters, sources, landed, landing, wander)
    settled = simulate(parameters, np.zeros(figures.SETTLE_CYCLES + 2000)).phase_error[figures.SETTLE_CYCLES:]
    response = figures.phase_step_response(parameters)
    np.savetxt(corner.folder / "step_response.txt", np.column_stack((np.arange(response.size), response * 1e12)),
               header=f"cycle ckv32_phase_ps, REF stepped by {figures.STEP * 1e12:g} ps", fmt="%.4f")
    save_transfers(transfers, corner.folder / "transfer.txt")

    unit_step = code_frequency(tank, band, np.floor(centre)) - code_frequency(tank, band, np.floor(centre) + 1)
    print("Random jitter is an estimate from simulated sensitivities and device noise, since ngspice has no "
          "periodic noise analysis and its devices are silent in transient. limit_cycle_ps and modulator_ps "
          "are deterministic jitter of a noiseless run.")
    print(judged)
    printed = {}
    if bandwidth is not None:
        printed.update({"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking})
    printed["transfer_records_left"] = transfer_left
    for transfer in transfers:
        name = amplitude_name(transfer.amplitude)
        if transfer.complete:
            printed[f"bandwidth_{name}_mhz"] = transfer.bandwidth / 1e6
            printed[f"peaking_{name}_db"] = transfer.peaking
        printed[f"transfer_left_fine_{name}"] = transfer.left_fine
    if records is not None:
        printed["lock_wander_mhz"] = wander / 1e6
        printed["lock_landing_code"] = landing
        for name, record in records.items():
            printed[f"lock_exits_{name}"] = record.exits
            printed[f"lock_drops_{name}"] = record.drops
        printed["lock_record_cycles"] = figures.LOCK_CYCLES
        printed["lock_drops"] = figures.lock_drops(records.values(), transfers)
    if budget is not None:
        printed.update({
            "jitter_ps": budget.total * 1e12,
            **{name: budget.parts[part] * 1e12 for part, name in PRINTED_PARTS.items()},
            "jitter_quadrature_sum_ps": spectra.signed_root(sum(np.sign(value) * value ** 2
                                                                 for value in budget.parts.values())) * 1e12,
            "jitter_records_used": budget.used,
            "jitter_records_dropped": budget.dropped,
        })
    printed.update({
        "dco_pn_dbc_1mhz": measured_noise.dco_dbc_at_1mhz,
        "dco_flicker_corner_khz": measured_noise.dco_flicker_corner_hz / 1e3,
        "reference_jitter_fs": measured_noise.reference_jitter_s * 1e15,
        "divider_jitter_fs": measured_noise.divider_jitter_s * 1e15,
        "pd_jitter_fs": measured_noise.pd_jitter_s * 1e15,
        "buffer_jitter_fs": measured_noise.buffer_jitter_s * 1e15,
        "lock_time_cases": len(lock_results),
        "lock_time_missed": len(missed),
        "landing_low_code": min(landed),
        "landing_high_code": max(landed),
        "hold_warming_c": warming,
        "hold_cooling_c": cooling,
        "drift_mhz_per_c": drift / 1e6,
        "coarse_code": band,
        "centre_code": centre,
        "fine_mhz_per_unit": unit_step / 1e6,
        "pd_offset_ps": pd_figures["offset"] * 1e12,
        "divider_delay_ps": clock_delay * 1e12,
        "inductance_nh": tank.inductance * 1e9,
        "fit_error_mhz": fit_error / 1e6,
        "phase_rms_ps": np.std(settled) * 1e12,
        "step_final_ps": np.mean(response[-10:]) * 1e12,
    })
    # A case that never locked leaves the worst lock time unknown, so none is printed
    if missed:
        print(f"model bench: {len(missed)} lock cases did not lock within {lock.TIMEOUT * 1e6:g} us: "
              + ", ".join(missed), file=sys.stderr)
    else:
        printed["lock_time_us"] = slowest.lock_time * 1e6
        print(f"model bench: slowest lock case {slowest.name}", file=sys.stderr)
    printed["minutes"] = (time.monotonic() - began) / 60
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
