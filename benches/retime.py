"""Retime bench: delay, output skew, hold margin and the one-cycle capture check."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import pd
from txpll.measure import MeasurementError, crossings
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run

BITS = 16
PERIOD = 10e-9
FIRST_EDGE = 2.0037e-9
SOURCE_EDGE = 30e-12
LOGIC_DELAY = 0.5e-9
CLOCK_CHAIN = 0.07e-9
WORDS = [0x0000, 0xFFFF, 0x0000, 0xA5A5, 0x5A5A, 0xFF00, 0x00FF, 0x3C3C, 0xC3C3, 0x0F0F, 0xF0F0, 0x0000, 0xFFFF]


def bit_table(words):
    return np.array([[(word >> k) & 1 for k in range(BITS)] for word in words], dtype=int)


def data_source(bits, vdd):
    """PWL for the input of the inverter that drives one d line.

    The line carries bit n from LOGIC_DELAY after clock edge n-1 on, so the
    inverter input carries its complement. CLOCK_CHAIN is roughly the delay of
    the two inverters in front of ckv32, so the time counts from the pin."""
    points = [(0.0, vdd * (1 - bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            start = FIRST_EDGE + CLOCK_CHAIN + (n - 1) * PERIOD + LOGIC_DELAY
            points += [(start, vdd * (1 - bits[n - 1])), (start + SOURCE_EDGE, vdd * (1 - bits[n]))]
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


def deck(corner, table):
    cycles = table.shape[0]
    stop = FIRST_EDGE + PERIOD * cycles
    vdd = corner.vdd
    data = "\n".join(f"vsource{k} source{k} 0 pwl({data_source(table[:, k], vdd)})\n"
                     f"xlogic{k} source{k} vss vss vdd vdd d{k} sky130_fd_sc_hd__inv_1\n"
                     f"cd{k} d{k} 0 2f" for k in range(BITS))
    d_pins = " ".join(f"d{k}" for k in range(BITS))
    f_pins = " ".join(f"f{k}" for k in range(BITS))
    probes = " ".join(f"v(f{k})" for k in range(BITS)) + " " + " ".join(f"v(d{k})" for k in range(BITS))
    return f"""* retime sweep
{corner.includes()}
.include {KIT_CELLS}

vdd vdd 0 {vdd}
vss vss 0 0
vtank tank 0 {vdd}

* ckv32 through kit inverters, with its other loads in the loop
vclock_source clock_source 0 pulse(0 {vdd} {FIRST_EDGE:.6g} {SOURCE_EDGE:.3g} {SOURCE_EDGE:.3g} {PERIOD / 2 - SOURCE_EDGE:.6g} {PERIOD:.6g})
xclock1 clock_source vss vss vdd vdd clock_mid sky130_fd_sc_hd__inv_2
xclock2 clock_mid vss vss vdd vdd ckv32 sky130_fd_sc_hd__inv_2
xlogic_clock ckv32 vss vss vdd vdd logic_clock sky130_fd_sc_hd__inv_2
cclock_mid clock_mid 0 2f
cckv32 ckv32 0 8f

* data from the logic
{data}

* block under test and the fine bank
vblock vdd_block 0 {vdd}
xretime ckv32 {d_pins} {f_pins} vdd_block vss retime
xbank tank tank vss {f_pins} fine_bank

* The odd max step and first edge keep steps from landing a hair short of a
* source breakpoint, where ngspice stops with a timestep too small.
.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p {stop:.6g} 0 23.7p
wrdata retime.dat v(ckv32) v(xretime.clock) i(vblock) {probes}
.endc
.end
"""


def main():
    corner = Corner.from_environment()
    table = bit_table(WORDS)
    if not pd.toggles_both_ways(table):
        raise MeasurementError("the pattern leaves a bit without a rise and a fall")

    run(deck(corner, table), corner.folder, "retime")
    columns = ["ckv32", "clock", "supply"] + [f"f{k}" for k in range(BITS)] + [f"d{k}" for k in range(BITS)]
    time, wave = read_table(corner.folder / "retime.dat", columns)
    level = corner.vdd / 2
    outputs = [wave[f"f{k}"] for k in range(BITS)]
    inputs = [wave[f"d{k}"] for k in range(BITS)]

    # clock edges and the delayed clock
    edges = crossings(time, wave["ckv32"], level, "rise")
    if edges.size != len(WORDS):
        raise MeasurementError(f"{edges.size} ckv32 edges for {len(WORDS)} cycles")
    clock_rises = crossings(time, wave["clock"], level, "rise")
    arrival = pd.paired_skews(edges, clock_rises, PERIOD / 4)

    # capture check
    launched = pd.words(time, inputs, edges, corner.vdd)
    middle = pd.words(time, outputs, edges + PERIOD / 2, corner.vdd)
    late = np.append(edges[1:], edges[-1] + PERIOD - 0.1e-9)
    end = pd.words(time, outputs, np.minimum(late, time[-1]), corner.vdd)
    if not np.array_equal(launched, table):
        raise MeasurementError("the d lines do not carry the intended pattern")
    errors = pd.capture_errors(launched, middle) + pd.capture_errors(launched, end)

    # timing of the outputs
    delays = pd.output_delays(time, outputs, edges, 2e-9, level)
    skew = pd.edge_spread(time, outputs, edges, 2e-9, level)
    data_after = pd.output_delays(time, inputs, edges, 2e-9, level)
    supply = -pd.average(time, wave["supply"], edges[0], edges[-1])

    print(f"delay_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"delay_spread_ps = {(np.max(delays) - np.min(delays)) * 1e12:.1f}")
    print(f"clock_delay_ps = {np.max(arrival) * 1e12:.1f}")
    print(f"skew_ps = {skew * 1e12:.1f}")
    print(f"hold_margin_ps = {(LOGIC_DELAY - np.max(arrival)) * 1e12:.1f}")
    print(f"data_after_clock_ps = {np.min(data_after) * 1e12:.1f}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    print(f"capture_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"retime bench failed: {error}", file=sys.stderr)
        sys.exit(1)
