"""Divider decks: ck_div from kit inverters or from the clock buffer, with REF, arm and the snapshot as load."""

import numpy as np

from txpll import digital
from txpll.measure import MeasurementError
from txpll.spice import KIT_CELLS, read_table, run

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




def ripple_delay(corner, frequency=3.2e9):
    """Delay from a rising ck_div edge to the ckv32 (q4) edge that it starts.

    ck_div comes from kit inverters, whose start needs no operating point.
    The buffer's deck has none at ff_cold, and a transient operating point
    there takes many minutes."""
    period = 1 / frequency
    stop = 92 * period
    time, waves = simulate(corner, "ripple", frequency, stop)
    level = corner.vdd / 2
    found = stage_edges(time, waves, level, 12 * period)
    q4_rises = found["q4"][0]
    if q4_rises.size < 2:
        raise MeasurementError("fewer than two ckv32 edges after start-up")
    stage_rises = [found[stage][0] for stage in reversed(STAGES[:-1])]
    delays = [edge - digital.trigger_edge(stage_rises, found["ck_div"][0], edge) for edge in q4_rises[1:]]
    if np.ptp(delays) > 5e-12:
        raise MeasurementError("ckv32 delay differs between cycles by more than 5 ps")
    return float(np.mean(delays))
