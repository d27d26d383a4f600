#!/usr/bin/env python3
"""Edge-by-edge model at one corner, with its parameters from the block decks at that corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import dco, detector, divider
from txpll.measure import MeasurementError
from txpll.model import figures
from txpll.model.loop import LoopParameters, centre_code, code_frequency, simulate
from txpll.spice import Corner, SimulationError

# From ckv32 at the retime block to its outputs, 352.9 ps in the retime bench
# at tt (signoff sim signoff/txpll.toml retime --corner tt, commit a153ebc,
# schematic). It only places the bank switching inside the DCO cycle, where
# 100 ps is a third of one of the 32 periods, so we keep the one value.
RETIME_DELAY = 353e-12

# The bias still pulls the frequency by about 0.1 MHz between 5 and 8 ns,
# so the drift runs are longer and read from 8 ns on
TEMPERATURE_STEP = 20.0
HOTTEST = 125.0
DRIFT_START = 8e-9
DRIFT_STOP = 15e-9
TARGET = 3.2e9


def temperature_drift(corner, band):
    """DCO frequency change per degree at the band and fine code 8, from two runs."""
    other = corner.temp + TEMPERATURE_STEP if corner.temp + TEMPERATURE_STEP <= HOTTEST else corner.temp - TEMPERATURE_STEP
    here = dco.oscillator_frequency(corner, band, 8, corner.temp, DRIFT_STOP, DRIFT_START)
    there = dco.oscillator_frequency(corner, band, 8, other, DRIFT_STOP, DRIFT_START)
    return (there - here) / (other - corner.temp), here, there


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # block runs
    tank, band, measured = dco.fit_corner_tank(corner, TARGET)
    fit_error = max(abs(code_frequency(tank, code, unit) - frequency) for (code, unit), frequency in measured.items())
    pd_figures = detector.measure(corner)
    # The buffer's own delay is left out, since it only moves the locked phase
    clock_delay = divider.ripple_delay(corner)
    drift, _, _ = temperature_drift(corner, band)
    parameters = LoopParameters(tank, band, clock_delay, pd_figures["offset"], RETIME_DELAY)
    (corner.folder / "tank.json").write_text(tank.to_json())

    # model runs
    transfer = figures.jitter_transfer(parameters)
    jitter = figures.settled_jitter(parameters)
    warming, cooling = figures.drift_hold(tank, band, drift)
    settled = simulate(parameters, np.zeros(figures.SETTLE_CYCLES + 2000)).phase_error[figures.SETTLE_CYCLES:]
    response = figures.phase_step_response(parameters)
    np.savetxt(corner.folder / "step_response.txt", np.column_stack((np.arange(response.size), response * 1e12)),
               header=f"cycle ckv32_phase_ps, REF stepped by {figures.STEP * 1e12:g} ps", fmt="%.4f")
    np.savetxt(corner.folder / "transfer.txt", np.column_stack((transfer.frequencies / 1e6, transfer.gain_db)),
               header="modulation_mhz gain_db", fmt="%.4f")

    centre = centre_code(tank, band, TARGET)
    unit_step = code_frequency(tank, band, np.floor(centre)) - code_frequency(tank, band, np.floor(centre) + 1)
    printed = {
        "bandwidth_mhz": transfer.bandwidth / 1e6,
        "peaking_db": transfer.peaking,
        "limit_cycle_ps": jitter.limit_cycle * 1e12,
        "modulator_ps": jitter.modulator * 1e12,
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
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
