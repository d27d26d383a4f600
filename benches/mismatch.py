#!/usr/bin/env python3
"""Mismatch spur of the fine bank with DWA and dither, from this sample's bank at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import dco
from txpll.measure import MeasurementError
from txpll.model import spectra
from txpll.model.loop import DIVISION, RETIME_DELAY, LoopParameters, centre_code, simulate
from txpll.spice import Corner, SimulationError

FRACTIONS = (25, 51, 76, 102)
CYCLES = 1 << 15
LEAD_CYCLES = 100
TARGET = 3.2e9

# Offsets below 1 MHz lie well inside the loop's bandwidth, which removes
# what the open-loop model shows there
SPUR_LOW = 1e6

# The switching point inside the cycle moves no open-loop spur, so a typical
# divider delay serves here
CLOCK_DELAY = 0.4e-9


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    tank, band, _ = dco.fit_corner_tank(corner, TARGET)
    parameters = LoopParameters(tank, band, CLOCK_DELAY, 0.0, RETIME_DELAY)
    integer = int(np.floor(centre_code(tank, band, TARGET)))

    # Open loop at each word: the modulator, LFSR and DWA move the bank, the filter holds still
    spurs = {}
    for fraction in FRACTIONS:
        run = simulate(parameters, np.zeros(LEAD_CYCLES + CYCLES), preset_code=integer + fraction / 128, open_loop=True)
        carrier = DIVISION / parameters.reference_period
        spurs[fraction] = spectra.largest_spur(run.dco[LEAD_CYCLES * DIVISION:], run.dco_rate, carrier, SPUR_LOW)

    worst = max(spurs, key=lambda fraction: spurs[fraction][0])
    for fraction, (level, _) in spurs.items():
        print(f"spur_{fraction}_dbc = {level:.2f}")
    print(f"spur_dbc = {spurs[worst][0]:.2f}")
    print(f"spur_offset_mhz = {spurs[worst][1] / 1e6:.4f}")
    print(f"integer_code = {integer}")
    print(f"unit_mismatch_pct = {100 * np.std(tank.deviation) / np.mean(tank.fine):.4f}")
    print(f"largest_deviation_pct = {100 * np.max(np.abs(tank.deviation)) / np.mean(tank.fine):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
