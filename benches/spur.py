#!/usr/bin/env python3
"""Reference spur of the DCO with the fine code toggling one unit every ckv32 cycle."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import dco
from txpll.measure import MeasurementError, crossings
from txpll.model.loop import centre_code, code_frequency
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run
from txpll.spur import cycle_frequencies, fm_line_dbc, reference_spur, zero_crossings
from txpll.tank import FINE_UNITS

REFERENCE = 100e6
TARGET = 3.2e9
FINE_LOW = 4
FINE_HIGH = 11

# Reference cycles: the first SETTLE_CYCLES ckv32 cycles are left out, then
# CYCLES whole cycles are measured, with room for a DCO up to 2 % slow.
SETTLE_CYCLES = 2
CYCLES = 8
STOP = (SETTLE_CYCLES + CYCLES + 1.3) / REFERENCE
MAX_STEP = 5e-12

# Levels within this share of a rail count as held
HELD = 0.1


def logic_lines(low):
    """A kit flop toggling on ckv32 in place of the logic, onto fine line d{low}; the other lines held.

    The flop's output goes through a kit delay gate, since the flow must give
    f_sel at least 0.5 ns after ckv32, later than the retime flops' clock."""
    lines = ["xclock_a q4 vss vss vdd vdd ckv32_n sky130_fd_sc_hd__inv_2",
             "xclock_b ckv32_n vss vss vdd vdd ckv32_logic sky130_fd_sc_hd__inv_4",
             "xtoggle ckv32_logic toggle_n vss vss vdd vdd toggle toggle_n sky130_fd_sc_hd__dfxbp_1",
             "xtoggle_hold toggle vss vss vdd vdd toggle_late sky130_fd_sc_hd__dlygate4sd3_1"]
    for unit in range(FINE_UNITS):
        source = "toggle_late" if unit == low else "vss" if unit < low else "vdd"
        lines.append(f"xfine_drive{unit} {source} vss vss vdd vdd d{unit} sky130_fd_sc_hd__inv_1")
    return lines


def deck(corner, coarse, low, data_file):
    data = " ".join(f"d{unit}" for unit in range(FINE_UNITS))
    fine = " ".join(f"f{unit}" for unit in range(FINE_UNITS))
    probes = ["v(tp)", "v(tn)", "v(q4)", f"v(d{low})"] + [f"v(f{unit})" for unit in range(FINE_UNITS)]
    lines = [f"* reference spur at coarse {coarse}, fine {low} and {low + 1}, {corner.name}",
             corner.includes("circuits/dco_core.spice"),
             f".include {KIT_CELLS}",
             ".options method=trap rshunt=1e12",
             "",
             "* oscillator",
             *dco.oscillator_lines(corner, coarse, 0, fine_controls=fine.split()),
             "",
             "* buffer, serializer and divider",
             *dco.serializer_lines(),
             "",
             "* logic stand-in and retime",
             *logic_lines(low),
             f"xretime q4 {data} {fine} vdd vss retime",
             "",
             ".control",
             "set num_threads=1",
             f"save {' '.join(probes)}",
             f"tran {MAX_STEP:.4g} {STOP:.6g} 0 {MAX_STEP:.4g}",
             f"wrdata {data_file} {' '.join(probes)}",
             "rusage all",
             ".endc", ".end", ""]
    return "\n".join(lines), ["tp", "tn", "q4", "d"] + [f"f{unit}" for unit in range(FINE_UNITS)]


def toggling_codes(centre):
    """Lower of the two fine codes whose mean lies nearest the centre, both within 4 to 11."""
    return int(min(max(math.floor(centre), FINE_LOW), FINE_HIGH - 1))


def edge_delays(time, signal, window, level):
    """Delay from each ckv32 edge of the window but the last to the one crossing in the half cycle after it."""
    switching = np.sort(np.concatenate([crossings(time, signal, level, edge) for edge in ("rise", "fall")]))
    half = np.median(np.diff(window)) / 2
    delays = []
    for edge in window[:-1]:
        after = switching[(switching > edge) & (switching < edge + half)]
        if after.size != 1:
            raise MeasurementError(f"{after.size} crossings in the half cycle after a ckv32 edge, not one")
        delays.append(after[0] - edge)
    return np.array(delays)


def check_controls(time, wave, window, low, vdd):
    """The toggling unit alternates every cycle in the window and every other unit holds its level.

    Returns the delay from each ckv32 edge to the toggling line's crossing."""
    middles = window[:-1] + np.diff(window) / 2
    levels = np.interp(middles, time, wave[f"f{low}"]) > vdd / 2
    if np.any(levels[1:] == levels[:-1]):
        raise MeasurementError(f"fine line f{low} does not toggle every ckv32 cycle")
    inside = (time >= window[0]) & (time <= window[-1])
    for unit in range(FINE_UNITS):
        if unit == low:
            continue
        held = vdd if unit < low else 0.0
        if np.max(np.abs(wave[f"f{unit}"][inside] - held)) > HELD * vdd:
            raise MeasurementError(f"fine line f{unit} leaves its level")
    return edge_delays(time, wave[f"f{low}"], window, vdd / 2)


def toggle_step(frequencies):
    """Mean frequency step between the cycles of the two codes."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2 or frequencies.size % 2:
        raise MeasurementError("the step needs whole pairs of cycles")
    return abs(np.mean(frequencies[::2]) - np.mean(frequencies[1::2]))


def run_rate(log_text):
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    seconds = re.search(r"Transient analysis time\s*=\s*([-+0-9.eE]+)", log_text)
    if not points or not seconds or float(seconds.group(1)) <= 0:
        raise MeasurementError("ngspice printed no transient run time")
    return int(points.group(1)) / float(seconds.group(1))


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # band and codes from the fitted tank
    tank, coarse, _ = dco.fit_corner_tank(corner, TARGET)
    centre = centre_code(tank, coarse, TARGET)
    if centre is None:
        raise SimulationError(f"coarse code {coarse} does not reach {TARGET:.4g} Hz")
    low = toggling_codes(centre)

    data = corner.folder / "spur.txt"
    text, columns = deck(corner, coarse, low, data)
    log = run(text, corner.folder, "spur")
    time, wave = read_table(data, columns)

    edges = crossings(time, wave["q4"], corner.vdd / 2, "rise")
    window = edges[SETTLE_CYCLES:SETTLE_CYCLES + CYCLES + 1]
    lines = reference_spur(time, wave["tp"] - wave["tn"], edges, SETTLE_CYCLES, CYCLES)
    delays = check_controls(time, wave, window, low, corner.vdd)
    data_delays = edge_delays(time, wave["d"], window, corner.vdd / 2)
    cycles = cycle_frequencies(zero_crossings(time, wave["tp"] - wave["tn"]), window + np.mean(delays))
    step = toggle_step(cycles)
    fitted_step = code_frequency(tank, coarse, low) - code_frequency(tank, coarse, low + 1)

    # The tank's amplitude lines are not taken, since the buffer limits its swing
    figures = {
        "ref_spur_dbc": lines.reference_line_dbc,
        "half_ref_line_dbc": lines.half_line_dbc,
        "half_ref_from_step_dbc": fm_line_dbc(step, lines.reference / 2),
        "carrier_ghz": lines.carrier / 1e9,
        "reference_mhz": lines.reference / 1e6,
        "coarse_code": coarse,
        "fine_low": low,
        "centre_code": centre,
        "toggle_step_mhz": step / 1e6,
        "fitted_step_mhz": fitted_step / 1e6,
        "data_delay_ps": np.min(data_delays) * 1e12,
        "switch_delay_ps": np.mean(delays) * 1e12,
        "switch_delay_spread_ps": (np.max(delays) - np.min(delays)) * 1e12,
        "phase_residual_mrad": lines.residual * 1e3,
        "steps_per_second": run_rate(log),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
