#!/usr/bin/env python3
"""Tuning range of the DCO core with the coil model, drawn or schematic, at one corner."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll.dco import oscillator_lines, serializer_lines
from txpll.measure import MeasurementError, frequency
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run

COARSE_CODES = 512
FINE_LOW = 4
FINE_HIGH = 11
BAND_LOW = 3.12e9
BAND_HIGH = 3.28e9
SETTLE = 5e-9
STOP = 9e-9
MAX_STEP = 6e-12
GROWTH = 0.9

# The core's inner nets are not probed, since the drawn core's netlist names
# its devices and nets apart from the schematic.
PROBES = ["tp", "tn"]


def carries_core(netlist_text):
    """True when the cells' netlist holds the drawn core itself."""
    return re.search(r"^\s*\.subckt\s+dco_core\s", netlist_text, re.I | re.M) is not None


def deck(corner, coarse, fine, data_file, netlist_text):
    # The core's own subcircuit comes from the drawn core when there is one,
    # else from the schematic's parts
    parent = () if carries_core(netlist_text) else ("circuits/dco_core.spice",)
    lines = [f"* DCO core at coarse {coarse} fine {fine}, {corner.name}",
             corner.includes(*parent, "circuits/coil.spice", "circuits/bias.spice",
                             "circuits/cml2cmos.spice", "circuits/divider.spice"),
             f".include {KIT_CELLS}",
             ".options method=trap rshunt=1e12",
             *oscillator_lines(corner, coarse, fine),
             *serializer_lines(),
             ".control",
             "set num_threads=1",
             f"save {' '.join(f'v({node})' for node in PROBES)}",
             f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}",
             f"wrdata {data_file} {' '.join(f'v({node})' for node in PROBES)}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def oscillation_frequency(time, difference):
    """Frequency of a settled oscillation, which must not decay over the run."""
    settled = time >= SETTLE
    middle = SETTLE + (STOP - SETTLE) / 2
    early = np.max(np.abs(difference[settled & (time < middle)]), initial=0.0)
    late = np.max(np.abs(difference[time >= middle]), initial=0.0)
    if early <= 0 or late < GROWTH * early:
        raise MeasurementError(f"oscillation decays from {early:.3f} V to {late:.3f} V")
    return frequency(time, difference, 0.0, start=SETTLE)


def range_margin(lowest, highest):
    """Least of the margins below BAND_LOW and above BAND_HIGH."""
    if not lowest < highest:
        raise MeasurementError(f"lowest frequency {lowest:.6g} Hz is not below the highest {highest:.6g} Hz")
    return min(BAND_LOW - lowest, highest - BAND_HIGH)


def measure(corner, coarse, fine, netlist_text):
    name = f"core_{coarse}_{fine}"
    data = corner.folder / f"{name}.txt"
    run(deck(corner, coarse, fine, data, netlist_text), corner.folder, name)
    time, wave = read_table(data, PROBES)
    try:
        return oscillation_frequency(time, wave["tp"] - wave["tn"])
    except MeasurementError as error:
        raise MeasurementError(f"coarse {coarse} fine {fine}: {error}") from None


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text()

    # The bank falls monotonically in frequency with both codes, so the ends
    # of the range are all coarse bits off at the least fine code and all on
    # at the most.
    # The high end is printed first, so that a core that does not oscillate
    # at the low end still shows it in the log.
    highest = measure(corner, 0, FINE_LOW, netlist_text)
    print(f"f_high_ghz = {highest / 1e9:.6g}")
    print(f"margin_high_mhz = {(highest - BAND_HIGH) / 1e6:.6g}")
    lowest = measure(corner, COARSE_CODES - 1, FINE_HIGH, netlist_text)
    print(f"f_low_ghz = {lowest / 1e9:.6g}")
    print(f"margin_low_mhz = {(BAND_LOW - lowest) / 1e6:.6g}")
    print(f"range_margin_mhz = {range_margin(lowest, highest) / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
