"""Phase detector decks: REF swept across ckv32 through kit inverters, and the figures of the sweep."""

import numpy as np

from txpll import pd
from txpll.measure import MeasurementError, crossings
from txpll.spice import KIT_CELLS, read_table, run

PERIOD = 10e-9
FIRST_EDGE = 2.0037e-9
SOURCE_EDGE = 30e-12
SETTLE = 1e-9
COARSE_SKEWS_PS = np.arange(-20.0, 20.5, 1.0)
FINE_SKEWS_PS = np.arange(-1.5, 1.55, 0.1)
FALLING_SKEWS_PS = np.arange(8.0, -8.1, -0.25)
TCQ_SKEW_PS = 50.0
RESOLUTION = 1e-12


def ramp_points(edges, high):
    """PWL points of a square wave whose rising edges start at the given times."""
    half = PERIOD / 2
    edge = SOURCE_EDGE
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, high), (start + half, high), (start + half + edge, 0.0)]
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


def deck(corner, source_skews_ps, name):
    """Both clocks come from PWL ramps through two kit inverters each, so the
    detector sees kit edges and drive. REF is moved by the skew, ckv32 stays put."""
    cycles = len(source_skews_ps)
    clock_starts = FIRST_EDGE + PERIOD * np.arange(cycles)
    ref_starts = clock_starts - np.asarray(source_skews_ps) * 1e-12
    stop = FIRST_EDGE + PERIOD * cycles
    vdd = corner.vdd
    return f"""* phase detector sweep
{corner.includes()}
.include {KIT_CELLS}

vdd vdd 0 {vdd}
vss vss 0 0

* REF and ckv32 sources
vref_source ref_source 0 pwl({ramp_points(ref_starts, vdd)})
vclock_source clock_source 0 pwl({ramp_points(clock_starts, vdd)})
xref1 ref_source vss vss vdd vdd ref_mid sky130_fd_sc_hd__inv_2
xref2 ref_mid vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xclock1 clock_source vss vss vdd vdd clock_mid sky130_fd_sc_hd__inv_2
xclock2 clock_mid vss vss vdd vdd ckv32 sky130_fd_sc_hd__inv_2
cref_mid ref_mid 0 2f
cclock_mid clock_mid 0 2f
cref ref 0 3f
cckv32 ckv32 0 3f

* detector and its logic load
vdetector vdd_detector 0 {vdd}
xpd ref ckv32 early vdd_detector vss bbpd
xload vss early vss vss vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cearly early 0 5f

* The odd max step and first edge keep steps from landing a hair short of a
* source breakpoint, where ngspice stops with a timestep too small.
.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p {stop:.6g} 0 9.7p
wrdata {name}.dat v(ref) v(ckv32) v(early) i(vdetector)
.endc
.end
"""


def simulate(corner, source_skews_ps, name):
    log = run(deck(corner, source_skews_ps, name), corner.folder, name)
    time, wave = read_table(corner.folder / f"{name}.dat", ["ref", "ckv32", "early", "supply"])
    level = corner.vdd / 2
    clock_edges = crossings(time, wave["ckv32"], level, "rise")
    ref_edges = crossings(time, wave["ref"], level, "rise")
    if clock_edges.size != len(source_skews_ps):
        raise MeasurementError(f"{clock_edges.size} ckv32 edges for {len(source_skews_ps)} cycles")
    skews = pd.paired_skews(ref_edges, clock_edges, window=PERIOD / 4)
    decisions = pd.decide(pd.levels_at(time, wave["early"], clock_edges + SETTLE), corner.vdd)
    return time, wave, clock_edges, skews, decisions, log


def measure(corner):
    """Flip point, hysteresis, resolution, clock-to-output times and supply current of the detector, in SI units."""

    # coarse sweep, with the clock-to-output cycles in front
    lead = [-TCQ_SKEW_PS, TCQ_SKEW_PS, -TCQ_SKEW_PS]
    time, wave, clock_edges, skews, decisions, _ = simulate(corner, lead + list(COARSE_SKEWS_PS), "coarse")
    level = corner.vdd / 2
    tcq_rise = pd.single_edge_after(time, wave["early"], clock_edges[1], SETTLE, level, "rise")
    tcq_fall = pd.single_edge_after(time, wave["early"], clock_edges[2], SETTLE, level, "fall")
    supply = -pd.average(time, wave["supply"], clock_edges[0], clock_edges[-1])
    sweep_skews, sweep_decisions = skews[3:], decisions[3:]
    coarse_offset = pd.flip_point(sweep_skews, sweep_decisions)

    # fine sweep around the coarse flip point
    chain_mismatch = np.mean(skews * 1e12 - np.array(lead + list(COARSE_SKEWS_PS)))
    fine_sources = coarse_offset * 1e12 - chain_mismatch + FINE_SKEWS_PS
    _, _, _, fine_skews, fine_decisions, _ = simulate(corner, [-TCQ_SKEW_PS] + list(fine_sources), "fine")
    fine_skews, fine_decisions = fine_skews[1:], fine_decisions[1:]
    offset = pd.flip_point(fine_skews, fine_decisions)

    # falling sweep, each decision following one of the early side
    falling_sources = coarse_offset * 1e12 - chain_mismatch + FALLING_SKEWS_PS
    _, _, _, falling_skews, falling_decisions, _ = simulate(corner, [TCQ_SKEW_PS] + list(falling_sources), "falling")
    hysteresis = pd.hysteresis(fine_skews, fine_decisions, falling_skews[1:], falling_decisions[1:])

    # resolution over both rising sweeps
    # With every point right, this is the distance to the nearest point and
    # only bounds the true figure from above.
    skews = np.concatenate((sweep_skews, fine_skews))
    decisions = np.concatenate((sweep_decisions, fine_decisions))
    resolve = pd.resolution(skews, decisions, offset)
    wrong = pd.wrong_decisions(skews, decisions, offset, RESOLUTION)

    return {"offset": offset, "resolve": resolve, "tcq_rise": tcq_rise, "tcq_fall": tcq_fall,
            "supply": supply, "wrong": wrong, "hysteresis": hysteresis}
