#!/usr/bin/env python3
"""Divider bench: division at 2.6 GHz from kit inverters and at 3.6 GHz from the clock buffer, and the restart from REF."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import digital
from txpll.measure import MeasurementError
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run

RESTART_CYCLES = 29
MAX_STEP = "6p"
STAGES = ["q0", "q1", "q2", "q3", "q4"]


KIT_CLOCK = """* ck_div, tapered up to drive about 20 fF of TSPC clock gates with 40 ps edges
Vclock clock_source 0 pulse(0 {{vdd}} {quarter:.4g} 30p 30p {high:.4g} {period:.4g})
Rclock clock_source clock_a 300
Xclock_a clock_a vss vss vdd vdd clock_b sky130_fd_sc_hd__inv_2
Xclock_b clock_b vss vss vdd vdd clock_c sky130_fd_sc_hd__inv_4
Xclock_c clock_c vss vss vdd vdd ck_div sky130_fd_sc_hd__inv_8
Cclock ck_div vss 5f
"""

# The tank's smallest swing, through its parallel resistance, as in the buffer bench
BUFFER_CLOCK = """* ck_div from the clock buffer, the tank at its smallest swing
Vbuffer vdd_buffer 0 {{vdd}}
Xbias vdd vdd vss ibias_dco ibias_buf bias
Xdco ibias_dco ibias_dco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtankp tank_p 0 sin({{vdd}} 0.25 {frequency:.6g} 0 0 0)
Vtankn tank_n 0 sin({{vdd}} 0.25 {frequency:.6g} 0 0 180)
Rtankp tank_p tp 250
Rtankn tank_n tn 250
Xbuffer tp tn ibias_buf vdd_buffer vss ck_ser ck_div cml2cmos
Xserial0 ck_ser vss vss vdd vdd serial0 sky130_fd_sc_hd__clkinv_4
Xserial1 ck_ser vss vss vdd vdd serial1 sky130_fd_sc_hd__clkinv_4
Cserial0 serial0 vss 5f
Cserial1 serial1 vss 5f
Cserial ck_ser vss 30f
Cclock ck_div vss 5f
"""


def deck(corner, frequency, stop, arm_on=None, arm_off=None, ref_start=1.0e-9, buffer=False):
    """ck_div from a pulse through kit inverters, or from the clock buffer; REF from a kit inverter.

    q0 to q4 load the real snapshot block; q4 also carries the PD clock (5 fF),
    the logic's kit inverter and the retime delay cell (10 fF)."""
    period = 1 / frequency
    if buffer:
        clock = BUFFER_CLOCK.format(frequency=frequency)
        start, supplies = "", " i(Vbuffer)"
    else:
        clock = KIT_CLOCK.format(quarter=period / 4, high=period / 2 - 30e-12, period=period)
        start, supplies = " uic", ""
    ref_period = 32 * period
    if arm_on is None:
        arm = "Varm arm_source 0 {vdd}"
    else:
        arm = (f"Varm arm_source 0 pwl(0 {{vdd}} {arm_on:.4g} {{vdd}} {arm_on + 50e-12:.4g} 0 "
               f"{arm_off:.4g} 0 {arm_off + 50e-12:.4g} {{vdd}})")
    columns = ["ck_div", "ref", "restart"] + STAGES
    return f"""* divider bench, {frequency / 1e9:.2f} GHz
{corner.includes()}
.include {KIT_CELLS}

Vdd vdd 0 {{vdd}}
Vdivider vdd_divider 0 {{vdd}}
Vsnapshot vdd_snapshot 0 {{vdd}}
Vss vss 0 0

{clock}
* REF and arm
Vref ref_source 0 pulse({{vdd}} 0 {ref_start:.4g} 50p 50p {ref_period / 2 - 50e-12:.4g} {ref_period:.4g})
Rref ref_source ref_a 300
Xref ref_a vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Cref ref vss 8f
{arm}
Rarm arm_source arm_a 300
Xarm arm_a vss vss vdd vdd arm sky130_fd_sc_hd__inv_1

Xdivider ck_div restart q0 q1 q2 q3 q4 vdd_divider vss divider
Xsnapshot ref ck_div q0 q1 q2 q3 q4 arm restart s0 s1 s2 s3 s4 vdd_snapshot vss snapshot

* ckv32 loads
Cpd q4 vss 5f
Cretime q4 vss 10f
Xlogic q4 vss vss vdd vdd logic_clock sky130_fd_sc_hd__inv_2
Cs0 s0 vss 5f
Cs1 s1 vss 5f
Cs2 s2 vss 5f
Cs3 s3 vss 5f
Cs4 s4 vss 5f

* A teraohm from every node to ground gives the TSPC dynamic nodes a DC path, without
* which the operating point of the buffer deck fails at ff_cold.
.option rshunt=1e12

.control
set num_threads=1
option method=trap
tran {MAX_STEP} {stop:.4g}{start}
wrdata waves.txt {" ".join(f"v({name})" for name in columns)} i(Vdivider) i(Vsnapshot){supplies}
.endc
.end
""", columns + ["i_divider", "i_snapshot"] + (["i_buffer"] if buffer else [])


def simulate(corner, name, frequency, stop, **options):
    folder = corner.folder / name
    text, columns = deck(corner, frequency, stop, **options)
    run(text, folder, name)
    return read_table(folder / "waves.txt", columns)


def stage_edges(time, waves, level, start):
    found = {}
    for name in ["ck_div"] + STAGES:
        rises, falls = digital.edges(time, waves[name], level)
        found[name] = (rises[rises > start], falls[falls > start])
    return found


def divide_errors(found, start, stop):
    """Clock intervals where a stage does not toggle exactly once, plus q4 periods not 32 ck_div edges long."""
    errors = 0
    clocks = ["ck_div"] + STAGES[:-1]
    for clock, stage in zip(clocks, STAGES):
        clock_rises = found[clock][0]
        clock_rises = clock_rises[(clock_rises > start) & (clock_rises < stop)]
        output = np.sort(np.concatenate(found[stage]))
        errors += digital.toggle_errors(clock_rises, output, 0.0)
    q4_rises = found["q4"][0]
    q4_rises = q4_rises[(q4_rises > start) & (q4_rises < stop)]
    return errors + digital.ratio_errors(found["ck_div"][0], q4_rises, 32)


def shortest_level(found, period, start):
    """Shortest high or low level of any stage, over that stage's nominal half period."""
    ratios = []
    for k, stage in enumerate(STAGES):
        rises, falls = found[stage]
        rises, falls = rises[rises > start], falls[falls > start]
        first = min(rises[0], falls[0])
        rises, falls = rises[rises >= first], falls[falls >= first]
        ratios.append(digital.shortest_level(rises, falls) / ((2 ** k) * period))
    return min(ratios)


def free_run(corner, frequency, buffer=False):
    period = 1 / frequency
    stop = 92 * period
    name = f"{'buffer' if buffer else 'free'}_{frequency / 1e9:.1f}"
    time, waves = simulate(corner, name, frequency, stop, buffer=buffer)
    level = corner.vdd / 2
    start = 12 * period
    found = stage_edges(time, waves, level, start)
    result = divide_errors(found, start + 12 * period, stop), shortest_level(found, period, start + 12 * period)
    if not buffer:
        return result
    return result + digital.clock_levels(time, waves["ck_div"], period, start + 12 * period, stop) + (
        mean_current(time, waves["i_buffer"], start + 12 * period, stop),)


def mean_current(time, current, start, stop):
    window = (time > start) & (time < stop)
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def restart_run(corner, ref_start, name):
    """arm high from just after REF0 to just after REF2; the chain parks and leaves on REF.

    The release counted is the last one that REF makes while arm is still high,
    so a divider that only leaves the park when arm falls has not restarted."""
    frequency = 3.2e9
    period = 1 / frequency
    ref_period = 32 * period
    stop = ref_start + 4.25 * ref_period
    arm_off = ref_start + 2 * ref_period + 0.8e-9
    time, waves = simulate(corner, name, frequency, stop, ref_start=ref_start,
                           arm_on=ref_start + 0.8e-9, arm_off=arm_off)
    level = corner.vdd / 2
    start = ref_start
    found = stage_edges(time, waves, level, start)
    ref_rises = digital.edges(time, waves["ref"], level)[0]
    restart_falls = digital.edges(time, waves["restart"], level)[1]
    restart_falls = restart_falls[restart_falls > start]

    released = [fall for fall in restart_falls if np.any((fall > ref_rises) & (fall < ref_rises + 2e-9))
                and ref_start + ref_period < fall < arm_off]
    if not released:
        raise MeasurementError(f"{name}: restart never fell on a REF edge while arm was high")
    release = released[-1]
    q4_rises = found["q4"][0]
    first = q4_rises[q4_rises > release][0]
    stage_rises = [found[stage][0] for stage in reversed(STAGES[:-1])]
    trigger = digital.trigger_edge(stage_rises, found["ck_div"][0], first)
    cycles = digital.count_between(found["ck_div"][0], release, trigger)
    offset = digital.nearest_offset(first, ref_rises)

    after = release + 2 * period
    runs_on = divide_errors(found, after, stop)
    clean = shortest_level(found, period, start + 2e-9)

    window = (time > release) & (time < stop)
    supply = -np.trapezoid(waves["i_divider"][window], time[window]) / (time[window][-1] - time[window][0])
    snapshot_supply = -np.trapezoid(waves["i_snapshot"][window], time[window]) / (time[window][-1] - time[window][0])
    plot(corner, time, waves, release, name)
    return cycles, clean, runs_on, offset, supply, snapshot_supply


def plot(corner, time, waves, release, name):
    """Waveforms around the park and the release, for the review."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = ["ref", "restart"] + STAGES
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(10, 9))
    for axis, name in zip(axes, names):
        axis.plot(time * 1e9, waves[name], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, labelpad=25)
        axis.axvline(release * 1e9, color="grey", linewidth=0.5)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"divider restart, {corner.name}")
    figure.savefig(corner.folder / f"{name}.png", dpi=110)
    plt.close(figure)


def main():
    corner = Corner.from_environment()
    try:
        # the slow end from kit inverters, the fast end from the clock buffer itself
        low = free_run(corner, 2.6e9)
        high = free_run(corner, 3.6e9, buffer=True)
        # Two REF phases half a reference period apart, so that the first park begins
        # while REF is high in one of them.
        restarts = [restart_run(corner, ref_start, f"restart_{index}")
                    for index, ref_start in enumerate((1.0e-9, 6.0e-9))]
    except (SimulationError, MeasurementError, IndexError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    clock_high, clock_low, buffer_supply = high[2], high[3], high[4]
    cycles = int(digital.farthest([run[0] for run in restarts], RESTART_CYCLES))
    offset = digital.farthest([run[3] for run in restarts], 0.0)
    supply, snapshot_supply = restarts[0][4], restarts[0][5]
    errors = low[0] + high[0] + sum(run[2] for run in restarts)
    shortest = min([low[1], high[1]] + [run[1] for run in restarts])
    print(f"divide_errors = {errors}")
    print(f"shortest_level_pct = {100 * shortest:.1f}")
    print(f"divides_ok = {int(errors == 0)}")
    print(f"restart_ok = {int(cycles == RESTART_CYCLES and shortest >= 0.5)}")
    print(f"restart_cycles = {cycles}")
    print(f"restart_offset_ps = {offset * 1e12:.0f}")
    print(f"ck_div_high_v = {clock_high:.3f}")
    print(f"ck_div_low_v = {clock_low:.3f}")
    print(f"buffer_supply_ua = {buffer_supply * 1e6:.0f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"snapshot_supply_ua = {snapshot_supply * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
