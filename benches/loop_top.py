"""The whole logic on transistors: txpll_top in preset mode from its register block.

The full run that the loop bench stands for, kept outside CI (make loop_top).
The bench writes the band and the integrator preset through the bus and
enables preset mode. From there the logic does what it does on the chip: the
sequencer's bias and start waits, arm into the snapshot, whose restart edge
restarts the divider, acquisition from wherever the park leaves ckv32, the
settled window that lets the gear shift, the fine gear, the lock flag and the
summed count. The bench reads the status register at every REF edge and the
coarse code, mean fine code and summed count at the end, beside its own
lock judgement of the last 20 cycles. The bias and the DCO run from the start
and the logic's bias_en and dco_en are read, not wired, because the deck
starts the tank from its operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import loop
from txpll import lockcheck, registers
from txpll.measure import MeasurementError, crossings
from txpll.spice import KIT_CELLS, ROOT, Corner, SimulationError, read_table, run

COSIM = ROOT / "build/cosim_top/txpll_top_cosim.so"
FIRST_REF = 3e-9
RESET_RELEASE = 8e-9
CYCLES = 440
SEARCH_COARSE = 256
SEARCH_COUNT = 8
JUDGED_CYCLES = 20

# REF edges of the writes, after the block's two-edge reset synchroniser, and
# the reads at the end: each address is held for two edges
WRITES_AT = 4
READS = (registers.COARSE_CODE, registers.MEAN_CODE, registers.SUMMED_COUNT)
FIRST_READ = CYCLES - 2 * len(READS) - 2


def bus_plan(coarse, preset_word):
    plan = [(WRITES_AT, registers.COARSE_PRESET, 1, coarse),
            (WRITES_AT + 1, registers.INTEG_PRESET, 1, preset_word),
            (WRITES_AT + 2, registers.CONTROL, 1, registers.ENABLE | registers.PRESET_MODE),
            (WRITES_AT + 3, registers.STATUS, 0, 0)]
    plan += [(FIRST_READ + 2 * index, address, 0, 0) for index, address in enumerate(READS)]
    plan.append((CYCLES - 2, registers.STATUS, 0, 0))
    return plan


def bus_sources(coarse, preset_word, vdd):
    levels = registers.bus_levels(bus_plan(coarse, preset_word), FIRST_REF, 1 / loop.REFERENCE, CYCLES)
    return "\n".join(f"vbus_{name} bus_{name} 0 {registers.pwl(points, vdd)}" for name, points in levels.items())


def deck(corner, coarse, preset_word, stop):
    step = 1 / loop.TARGET / loop.STEPS_PER_CYCLE
    vdd = corner.vdd
    data = " ".join(f"d{unit}" for unit in range(loop.FINE_UNITS))
    fine = " ".join(f"f{unit}" for unit in range(loop.FINE_UNITS))
    snap = " ".join(f"s{bit}" for bit in range(5))
    bus_in = [f"bus_data{bit}" for bit in reversed(range(16))] + ["bus_write"] + \
             [f"bus_addr{bit}" for bit in reversed(range(3))]
    bus_bits = [name.replace("bus_", "b_") for name in bus_in]
    snap_bits = [f"snap_bit{bit}" for bit in reversed(range(5))]
    coarse_out = " ".join(f"coarse_bit{bit}" for bit in reversed(range(loop.COARSE_BITS)))
    fine_out = " ".join(f"fine_bit{unit}" for unit in reversed(range(loop.FINE_UNITS)))
    read_out = " ".join(f"read_bit{bit}" for bit in reversed(range(16)))
    coarse_n = " ".join(f"coarse_n{bit}" for bit in reversed(range(loop.COARSE_BITS)))
    fine_n = " ".join(f"fine_n{unit}" for unit in reversed(range(loop.FINE_UNITS)))
    read_v = " ".join(f"rd{bit}" for bit in reversed(range(16)))
    fine_sum = " + ".join(f"v(f{unit})" for unit in range(loop.FINE_UNITS))
    rdata = " ".join(f"v(rd{bit})" for bit in range(16))
    return f"""* whole logic in preset mode on transistors
{corner.includes("circuits/dco_core.spice")}
.include {KIT_CELLS}
{loop.supplies(vdd)}
{loop.tank()}
* divider restarted by the snapshot's restart edge from the logic's arm
xdivider ck_div snapshot_restart q0 q1 q2 q3 q4 vdda 0 divider
xsnapshot ref ck_div q0 q1 q2 q3 q4 arm snapshot_restart {snap} vdda 0 snapshot
xdetector ref q4 early vdda 0 bbpd
xretime q4 {data} {fine} vdda 0 retime
xarm_drive arm_n 0 0 vddi vddi arm sky130_fd_sc_hd__inv_1

* logic inputs, each loaded as a kit gate input
""" + loop.logic_loads() + f"""
* REF into the logic through a clock tree stand-in
xref_clock_a ref 0 0 vddi vddi ref_clk_n sky130_fd_sc_hd__inv_2
xref_clock_b ref_clk_n 0 0 vddi vddi ref_clk_logic sky130_fd_sc_hd__inv_4
{loop.reference(vdd, FIRST_REF)}
* bus from the bench
{bus_sources(coarse, preset_word, vdd)}

* logic
vreset_source reset_source 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 50e-12:.6g} {vdd})
ainputs [ref_clk_logic ckv32_logic reset_source early {snap} {" ".join(bus_in)}]
+ [ref_bit clock_bit reset_bit early_bit {" ".join(reversed(snap_bits))} {" ".join(bus_bits)}] to_logic
.model to_logic adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=10p fall_delay=10p)

* d_cosim takes each vector most significant bit first
acosim [{" ".join(bus_bits)} {" ".join(snap_bits)} early_bit reset_bit clock_bit ref_bit]
+ [{coarse_out} {fine_out} arm_bit lock_bit bias_bit dco_bit {read_out}] whole_logic
.model whole_logic d_cosim(simulation="{COSIM}" delay=1.5n)

aoutputs [{coarse_out} {fine_out} arm_bit lock_bit bias_bit dco_bit {read_out}]
+ [{coarse_n} {fine_n} arm_n lock_v bias_v dco_v {read_v}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=30p t_fall=30p)
""" + loop.code_drives() + f"""
{loop.start_conditions(vdd, SEARCH_COARSE, SEARCH_COUNT)}
* fine code probe, not part of the loop
bcount fine_count 0 v=({fine_sum})/{vdd}

.option klu rshunt=1e12
.control
set num_threads=1
optran 1 1 1 20p 4n 0
tran {step:.4g} {stop:.4g}
wrdata whole.dat v(ref) v(q4) v(ck_div) v(fine_count) i(vanalog) v(lock_v) v(arm) {rdata}
.endc
.end
"""


def main():
    corner = Corner.from_environment()
    if not COSIM.exists():
        raise SimulationError(f"{COSIM} is missing; run 'make cosim_top' first")
    coarse, centre, gain = loop.choose_band(corner)
    preset_word = int(round(centre * 128))
    stop = FIRST_REF + CYCLES / loop.REFERENCE
    run(deck(corner, coarse, preset_word, stop), corner.folder, "whole")
    columns = ["ref", "q4", "ck_div", "fine_count", "supply", "lock", "arm"] + [f"rd{bit}" for bit in range(16)]
    time, wave = read_table(corner.folder / "whole.dat", columns)
    level = corner.vdd / 2
    ref_edges = crossings(time, wave["ref"], level, "rise")
    words = registers.read_words(time, [wave[f"rd{bit}"] for bit in range(16)], corner.vdd, ref_edges[:-1])

    # status at every edge from the writes on; each read address is held for two edges
    status_from = WRITES_AT + 4
    statuses = [registers.Status.from_word(int(word)) for word in words[status_from:FIRST_READ]]
    states = [status.state_name for status in statuses]
    locked_at = next((status_from + index for index, status in enumerate(statuses) if status.lock), None)
    reads = {address: int(words[FIRST_READ + 2 * index + 1]) for index, address in enumerate(READS)}
    final = registers.Status.from_word(int(words[-1]))

    arm_falls = crossings(time, wave["arm"], level, "fall")
    if arm_falls.size == 0:
        raise MeasurementError("arm never fell: the sequencer never restarted the divider")
    # Before the restart ckv32 runs at the search band and slips against REF, so
    # the bench judges from one REF period after arm falls, once the divider has
    # left its park
    after = time >= arm_falls[-1] + 1 / loop.REFERENCE
    result = lockcheck.judge(time[after], wave["ref"][after], wave["q4"][after], wave["ck_div"][after],
                             wave["fine_count"][after], -wave["supply"][after], corner.vdd, JUDGED_CYCLES)
    clock_edges = crossings(time, wave["q4"], level, "rise")
    first_clock = clock_edges[clock_edges > arm_falls[-1]][0]
    restart_offset = first_clock - ref_edges[np.argmin(np.abs(ref_edges - first_clock))]

    seen = []
    for name in states:
        if not seen or seen[-1] != name:
            seen.append(name)
    print("states = " + " ".join(seen), file=sys.stderr)
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {centre:.3f}")
    print(f"restart_offset_ps = {restart_offset * 1e12:.1f}")
    print(f"restarts = {arm_falls.size}")
    print(f"lock_cycle = {locked_at if locked_at is not None else -1}")
    print(f"logic_lock = {int(final.lock)}")
    print(f"logic_state = {final.state}")
    print(f"logic_coarse = {reads[registers.COARSE_CODE]}")
    print(f"logic_mean_fine_code = {reads[registers.MEAN_CODE] / 128:.3f}")
    print(f"logic_summed_count = {reads[registers.SUMMED_COUNT]}")
    print(f"phase_pp_ps = {result.phase_pp * 1e12:.2f}")
    print(f"phase_drift_ps = {result.phase_drift * 1e12:.2f}")
    print(f"settled_phase_ps = {result.settled_phase * 1e12:.2f}")
    print(f"mean_fine_code = {result.mean_code:.3f}")
    print(f"counts_ok = {int(result.counts_ok)}")
    print(f"locked = {int(result.locked)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"loop_top: {error}", file=sys.stderr)
        sys.exit(1)
