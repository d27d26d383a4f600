#!/usr/bin/env python3
"""Snapshot bench: summed cycle count and word timing with REF walking across a DCO period and every carry."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import digital
from txpll.measure import MeasurementError
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run

FREQUENCY = 3.2e9
CYCLES = 32
STEP = 1 / 32
SETTLE = 1.0e-9
MAX_STEP = "8p"
BITS = ["s0", "s1", "s2", "s3", "s4"]


def deck(corner, stop, ref_start, ref_period):
    """The divider runs from ck_div and REF comes from a kit inverter."""
    period = 1 / FREQUENCY
    columns = ["ck_div", "ref", "strobe"] + BITS
    return f"""* snapshot bench
{corner.includes()}
.include {KIT_CELLS}

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* ck_div, tapered up to drive about 20 fF of TSPC clock gates with 40 ps edges
Vclock clock_source 0 pulse(0 {{vdd}} {period / 4:.4g} 30p 30p {period / 2 - 30e-12:.4g} {period:.4g})
Rclock clock_source clock_a 300
Xclock_a clock_a vss vss vdd vdd clock_b sky130_fd_sc_hd__inv_2
Xclock_b clock_b vss vss vdd vdd clock_c sky130_fd_sc_hd__inv_4
Xclock_c clock_c vss vss vdd vdd ck_div sky130_fd_sc_hd__inv_8
Cclock ck_div vss 5f

* REF from a CMOS buffer, arm held low
Vref ref_source 0 pulse({{vdd}} 0 {ref_start:.4g} 50p 50p {ref_period / 2 - 50e-12:.6g} {ref_period:.6g})
Rref ref_source ref_a 300
Xref ref_a vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Cref ref vss 8f

Xdivider ck_div restart q0 q1 q2 q3 q4 vdd vss divider
Xsnapshot ref ck_div q0 q1 q2 q3 q4 vss restart s0 s1 s2 s3 s4 vdd vss snapshot

Cpd q4 vss 15f
Xlogic q4 vss vss vdd vdd logic_clock sky130_fd_sc_hd__inv_2
Cs0 s0 vss 5f
Cs1 s1 vss 5f
Cs2 s2 vss 5f
Cs3 s3 vss 5f
Cs4 s4 vss 5f

.control
set num_threads=1
option method=trap
tran {MAX_STEP} {stop:.4g} uic
wrdata waves.txt {" ".join(f"v(xsnapshot.{name})" if name == "strobe" else f"v({name})" for name in columns)}
.endc
.end
""", columns


def count_error(time, waves, level):
    """Worst error of the summed count against the ck_div edges between the same REF edges."""
    ck_rises = digital.edges(time, waves["ck_div"], level)[0]
    ref_rises = digital.edges(time, waves["ref"], level)[0]
    strobes = digital.edges(time, waves["strobe"], level)[0]

    # the strobe that follows REF edge n registers the count taken after that edge
    pairs = []
    for n, edge in enumerate(ref_rises):
        later = strobes[strobes > edge]
        if later.size and later[0] + SETTLE < time[-1]:
            pairs.append((n, digital.sample_word(time, [waves[b] for b in BITS], later[0] + SETTLE, level)))
    if len(pairs) < CYCLES + 1:
        raise MeasurementError(f"only {len(pairs)} words read, {CYCLES + 1} needed")
    index = [n for n, _ in pairs]
    words = [word for _, word in pairs]
    if np.any(np.diff(index) != 1):
        raise MeasurementError("a REF edge has no word")

    counts = digital.cycle_counts(words)
    true_counts = [digital.count_between(ck_rises, ref_rises[n - 1], ref_rises[n]) for n in index[1:]]
    return digital.worst_sum_error(counts, true_counts), len(counts)


def word_timing(time, waves, level):
    """Least stable time after a strobe, and the latest word change after its REF edge.

    The latches are open from ref_1 to the strobe, and bit 4 closes a little after it,
    so a strobe owns the changes from its REF edge to SETTLE after it. The word steps
    every cycle, so bit 0 moves in every one of these spans."""
    ref_rises = digital.edges(time, waves["ref"], level)[0]
    strobes = digital.edges(time, waves["strobe"], level)[0]
    changes = np.sort(np.concatenate([np.concatenate(digital.edges(time, waves[b], level)) for b in BITS]))
    strobes = strobes[strobes > ref_rises[1]]
    stable = digital.stable_after(strobes, changes, SETTLE)
    delays = []
    for strobe in strobes:
        ref_edge = ref_rises[ref_rises < strobe][-1]
        own = changes[(changes > ref_edge) & (changes <= strobe + SETTLE)]
        if own.size == 0:
            raise MeasurementError("a strobe moved no bit of the word")
        delays.append(own[-1] - ref_edge)
    return stable, max(delays)


def main():
    corner = Corner.from_environment()
    period = 1 / FREQUENCY
    level = corner.vdd / 2

    # REF at 33 + 1/32 DCO periods: the word steps by one state a cycle, so 32 cycles
    # capture every carry of the ripple counter once, while REF walks across one whole
    # DCO period against ck_div. The first edge comes after every divider stage has
    # toggled, since uic leaves the dynamic nodes at arbitrary levels.
    ref_period = (33 + STEP) * period
    ref_start = 6.5e-9
    try:
        text, columns = deck(corner, ref_start + (CYCLES + 1.7) * ref_period, ref_start, ref_period)
        run(text, corner.folder / "walk", "walk")
        time, waves = read_table(corner.folder / "walk" / "waves.txt", columns)
        error, cycles = count_error(time, waves, level)
        stable, delay = word_timing(time, waves, level)
    except (SimulationError, MeasurementError) as failure:
        print(f"snapshot bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"count_error_max = {error:.0f}")
    print(f"count_cycles = {cycles}")
    print(f"word_stable_ns = {stable * 1e9:.2f}")
    print(f"ref_to_word_ns = {delay * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
