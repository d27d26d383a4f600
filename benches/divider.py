#!/usr/bin/env python3
"""Divider bench: division at 2.6 GHz from kit inverters and at 3.6 GHz from the clock buffer, and the restart from REF."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import digital
from txpll.divider import STAGES, simulate, stage_edges
from txpll.measure import MeasurementError
from txpll.spice import Corner, SimulationError

RESTART_CYCLES = 29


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
