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


def divides(found, start, stop):
    """Each stage toggles once per rising edge of its clock, and q4 spans 32 ck_div edges."""
    clocks = ["ck_div"] + STAGES[:-1]
    for clock, stage in zip(clocks, STAGES):
        clock_rises = found[clock][0]
        clock_rises = clock_rises[(clock_rises > start) & (clock_rises < stop)]
        output = np.sort(np.concatenate(found[stage]))
        if not digital.toggles_once_per_clock(clock_rises, output, 0.0):
            return False
    q4_rises = found["q4"][0]
    q4_rises = q4_rises[(q4_rises > start) & (q4_rises < stop)]
    return digital.divides_by(found["ck_div"][0], q4_rises, 32)


def runt_free(found, period, start):
    """No level shorter than half the stage's nominal half period."""
    for k, stage in enumerate(STAGES):
        rises, falls = found[stage]
        rises, falls = rises[rises > start], falls[falls > start]
        first = min(rises[0], falls[0])
        rises, falls = rises[rises >= first], falls[falls >= first]
        if digital.shortest_level(rises, falls) < 0.5 * (2 ** k) * period:
            return False
    return True


def free_run(corner, frequency, buffer=False):
    period = 1 / frequency
    stop = 92 * period
    name = f"{'buffer' if buffer else 'free'}_{frequency / 1e9:.1f}"
    time, waves = simulate(corner, name, frequency, stop, buffer=buffer)
    level = corner.vdd / 2
    start = 12 * period
    found = stage_edges(time, waves, level, start)
    result = divides(found, start + 12 * period, stop), runt_free(found, period, start + 12 * period)
    if not buffer:
        return result
    return result + digital.clock_levels(time, waves["ck_div"], period, start + 12 * period, stop) + (
        mean_current(time, waves["i_buffer"], start + 12 * period, stop),)


def mean_current(time, current, start, stop):
    window = (time > start) & (time < stop)
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def restart_run(corner):
    """arm high from just after REF0 to just after REF2; the chain parks and leaves on REF."""
    frequency = 3.2e9
    period = 1 / frequency
    ref_period = 32 * period
    ref_start = 1.0e-9
    stop = ref_start + 4.25 * ref_period
    time, waves = simulate(corner, "restart", frequency, stop, ref_start=ref_start,
                           arm_on=ref_start + 0.8e-9, arm_off=ref_start + 2 * ref_period + 0.8e-9)
    level = corner.vdd / 2
    start = ref_start
    found = stage_edges(time, waves, level, start)
    ref_rises = digital.edges(time, waves["ref"], level)[0]
    restart_falls = digital.edges(time, waves["restart"], level)[1]
    restart_falls = restart_falls[restart_falls > start]

    # the release by the REF edge while arm is still high
    released = [fall for fall in restart_falls if np.any((fall > ref_rises) & (fall < ref_rises + 2e-9))
                and fall > ref_start + ref_period]
    if not released:
        raise MeasurementError("restart never fell on a REF edge")
    release = released[-1]
    q4_rises = found["q4"][0]
    first = q4_rises[q4_rises > release][0]
    stage_rises = [found[stage][0] for stage in reversed(STAGES[:-1])]
    trigger = digital.trigger_edge(stage_rises, found["ck_div"][0], first)
    cycles = digital.count_between(found["ck_div"][0], release, trigger)
    offset = first - ref_rises[ref_rises < first][-1]

    after = release + 2 * period
    runs_on = divides(found, after, stop)
    clean = runt_free(found, period, start + 2e-9)

    window = (time > release) & (time < stop)
    supply = -np.trapezoid(waves["i_divider"][window], time[window]) / (time[window][-1] - time[window][0])
    snapshot_supply = -np.trapezoid(waves["i_snapshot"][window], time[window]) / (time[window][-1] - time[window][0])
    plot(corner, time, waves, release)
    return cycles, clean, runs_on, offset, supply, snapshot_supply


def plot(corner, time, waves, release):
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
    figure.savefig(corner.folder / "restart.png", dpi=110)
    plt.close(figure)


def main():
    corner = Corner.from_environment()
    try:
        # the slow end from kit inverters, the fast end from the clock buffer itself
        low = free_run(corner, 2.6e9)
        high = free_run(corner, 3.6e9, buffer=True)
        cycles, clean, runs_on, offset, supply, snapshot_supply = restart_run(corner)
    except (SimulationError, MeasurementError, IndexError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    clock_high, clock_low, buffer_supply = high[2], high[3], high[4]
    divides_ok = int(low[0] and high[0] and runs_on)
    restart_ok = int(cycles == RESTART_CYCLES and clean and low[1] and high[1])
    drive_ok = int(clock_high > 0.9 * corner.vdd and clock_low < 0.1 * corner.vdd)
    print(f"divides_ok = {divides_ok}")
    print(f"restart_ok = {restart_ok}")
    print(f"drive_ok = {drive_ok}")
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
