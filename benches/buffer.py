#!/usr/bin/env python3
"""Buffer bench: duty cycle, current, tank loading and delay of cml2cmos."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import measure
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run

SOURCE_OHMS = 250.0
SETTLE_NS = 40.0
WINDOW_NS = 10.0
MAX_STEP_PS = 4.0
DRIFT_LIMIT_PCT = 0.3

# We run the two ends of the tank's range, the smallest swing at the highest
# frequency and the largest swing at the lowest, and report the worse of each
# figure. Each case is (name, single-ended peak in volts, frequency in hertz).
CASES = (("small", 0.25, 3.28e9), ("large", 0.9, 3.12e9))

COLUMNS = ("tp", "tn", "sp", "sn", "ck_ser", "supply")


def deck(corner, amplitude, frequency, data_file):
    stop = (SETTLE_NS + 2 * WINDOW_NS) * 1e-9
    return f"""buffer bench {corner.name}
{corner.includes()}
.include {KIT_CELLS}

* supplies
vdd vdd 0 {{vdd}}
vbuffer vdd_buffer 0 {{vdd}}

* bias block, with the core's tail diode on its other output
xbias vdd vdd 0 ibias_dco ibias_buf bias
xdco ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank, through its parallel resistance
vtankp sp 0 sin({{vdd}} {amplitude} {frequency} 0 0 0)
vtankn sn 0 sin({{vdd}} {amplitude} {frequency} 0 0 180)
rtankp sp tp {SOURCE_OHMS}
rtankn sn tn {SOURCE_OHMS}

xbuffer tp tn ibias_buf vdd_buffer 0 ck_ser ck_div cml2cmos

* serializer clock inputs and wire
xserial0 ck_ser 0 0 vdd vdd serial0 sky130_fd_sc_hd__clkinv_4
xserial1 ck_ser 0 0 vdd vdd serial1 sky130_fd_sc_hd__clkinv_4
cserial0 serial0 0 5f
cserial1 serial1 0 5f
cwire ck_ser 0 30f

* first divider stage, as its clock gate load and wire
cdivider ck_div 0 15f

.options method=trap
.control
set num_threads=1
tran 1p {stop:.4g} 0 {MAX_STEP_PS}p
wrdata {data_file} v(tp) v(tn) v(sp) v(sn) v(ck_ser) i(vbuffer)
.endc
.end
"""


def fundamental(time, signal, frequency, start, cycles):
    """Complex amplitude of the fundamental over whole cycles from start."""
    period = 1.0 / frequency
    stop = start + cycles * period
    if time[0] > start or time[-1] < stop:
        raise measure.MeasurementError("waveform does not cover the requested cycles")
    points = 64 * cycles
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, signal)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def input_capacitance(time, node, source, frequency, start, cycles):
    """Capacitance at a node driven from a source through SOURCE_OHMS.

    The imaginary part of the fundamental admittance, so the pair's switching
    is weighed as the tank sees it."""
    current = (source - node) / SOURCE_OHMS
    admittance = fundamental(time, current, frequency, start, cycles) / \
        fundamental(time, node, frequency, start, cycles)
    return admittance.imag / (2 * np.pi * frequency)


def edge_delays(reference_edges, edges):
    """Time from the latest reference edge to each edge that follows one."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    place = np.searchsorted(reference_edges, edges, side="right")
    keep = place > 0
    if not np.any(keep):
        raise measure.MeasurementError("no edge follows a reference edge")
    return edges[keep] - reference_edges[place[keep] - 1]


def simulate(corner, name, amplitude, frequency):
    data_file = f"{name}.dat"
    run(deck(corner, amplitude, frequency, data_file), corner.folder, name)
    time, wave = read_table(corner.folder / data_file, COLUMNS)

    vdd = corner.vdd
    start = time[-1] - WINDOW_NS * 1e-9
    earlier = start - WINDOW_NS * 1e-9
    duty = measure.duty_cycle(time, wave["ck_ser"], vdd / 2, start)
    before = measure.duty_cycle(time[time < start], wave["ck_ser"][time < start], vdd / 2, earlier)
    if abs(duty - before) > DRIFT_LIMIT_PCT:
        raise SimulationError(f"{name}: duty cycle still moving, {before:.2f} then {duty:.2f} %")

    window = time >= start
    span = time[window][-1] - time[window][0]
    supply = -np.trapezoid(wave["supply"][window], time[window]) / span
    high = np.max(wave["ck_ser"][window])
    low = np.min(wave["ck_ser"][window])

    cycles = int(WINDOW_NS * 1e-9 * frequency) - 1
    capacitance = [input_capacitance(time, wave[node], wave[source], frequency, start, cycles)
                   for node, source in (("tp", "sp"), ("tn", "sn"))]

    crossings = measure.crossings(time, wave["tp"] - wave["tn"], 0.0, "rise")
    outputs = measure.crossings(time, wave["ck_ser"], vdd / 2, "rise")
    delay = edge_delays(crossings, outputs[outputs >= start])

    return {
        "duty_pct": duty,
        "supply_ma": supply * 1e3,
        "input_ff": float(np.mean(capacitance)) * 1e15,
        "delay_ps": float(np.mean(delay)) * 1e12,
        "swing_pct": 100.0 * (min(high, vdd) - max(low, 0.0)) / vdd,
    }


def main():
    corner = Corner.from_environment()
    results = {name: simulate(corner, name, amplitude, frequency)
               for name, amplitude, frequency in CASES}

    duties = [result["duty_pct"] for result in results.values()]
    figures = {
        "duty_pct": max(duties, key=lambda duty: abs(duty - 50.0)),
        "supply_ma": max(result["supply_ma"] for result in results.values()),
        "input_ff": max(result["input_ff"] for result in results.values()),
        "delay_ps": max(result["delay_ps"] for result in results.values()),
        "swing_pct": min(result["swing_pct"] for result in results.values()),
    }
    for name, result in results.items():
        figures[f"duty_{name}_swing_pct"] = result["duty_pct"]
        figures[f"input_{name}_swing_ff"] = result["input_ff"]

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
