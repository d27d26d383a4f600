"""Closed loop on transistors with the loop logic co-simulated."""

import concurrent.futures
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import dco, detector, divider, lockcheck, pd, settling
from txpll.measure import MeasurementError, crossings, frequency
from txpll.model import replay, spectra
from txpll.model.loop import RETIME_DELAY, LoopParameters
from txpll.spice import KIT_CELLS, ROOT, Corner, SimulationError, net_node, read_table, run

REFERENCE = 100e6
TARGET = 3.2e9
COARSE_BITS = 9
FINE_UNITS = 16
PRESET_CODE = 8
MIDDLE_CODE = 7.5
STEPS_PER_CYCLE = 50
COSIM = ROOT / "build/cosim/txpll_cosim.so"
WAVES = ["ref", "q4", "ck_div", "fine_count", "supply", "gear", "early"]
DIVISION = 32

# Start-up and the run, in reference cycles. The closed loop starts in lock
# in the fine gear, START_PHASE late of the deck's own flip point, and runs
# START_CYCLES before the judged window.
RESTART_AT = 2e-9
RESET_RELEASE = 8e-9
START_CYCLES = 10
JUDGED_CYCLES = 20
START_PHASE = 2.5e-12

# The settling run on the fitted model starts from the presets in the
# acquisition gear, SETTLE_PHASE late, and is judged over its last
# JUDGED_CYCLES of SETTLE_CYCLES.
SETTLE_PHASE = 25e-12
SETTLE_CYCLES = 150

# REF phase step in the fine gear, after the judged window. In the model a
# step of 4 ps is taken up within the fine gear's fall-back run of 64 at
# every corner. The responses are compared through a running mean, which
# takes out the modulator's dither of about 0.5 ps rms that the two loops
# do not place alike.
STEP = 4e-12
STEP_CYCLES = 40
STEP_AVERAGE = 8

# The placement run holds the presets up to ckv32's fifth edge after the
# restart, ALIGNED_EDGE, on which the closed loop places REF. The timing run
# repeats that start and holds the presets for TIMING_CYCLES reference
# cycles, reading the deck's frequency from FREQUENCY_FROM on, while REF walks
# across the next ckv32 edges at WALK_SKEWS for the deck's flip point. The
# walk is dense where the four corners' flip points lie, -6 to -17 ps.
PLACEMENT_CYCLES = 5.2
ALIGNED_EDGE = 4
TIMING_CYCLES = 17.2
FREQUENCY_FROM = 80e-9
WALK_SKEWS = np.concatenate(([6e-12], np.linspace(-3e-12, -19e-12, 10), [-26e-12]))
PROBE_EDGE = 5e-9


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def thermometer(count):
    return [1 if unit < count else 0 for unit in range(FINE_UNITS)]


def supplies(vdd):
    """Separate supplies, so that the analog power is the vdda source alone.

    Every deck runs with rshunt, a teraohm from each node to ground. The TSPC
    stages' dynamic nodes have no DC path, and without it the operating point
    of the whole loop does not converge at ff_cold. Even so the closed loop's
    operating point falls through gmin and source stepping at ff_cold, and
    ngspice's transient operating point runs 10 us by default, so the loop
    deck limits that run to 4 ns in steps of 20 ps."""
    return f"""vanalog vdda 0 {vdd}
vinterface vddi 0 {vdd}
"""


def tank(ibias_node="ibias_dco", en="vdda"):
    coarse = " ".join(f"c{bit}" for bit in range(COARSE_BITS))
    fine = " ".join(f"f{unit}" for unit in range(FINE_UNITS))
    return f"""* oscillator and output buffer
xbias vdda vdda 0 ibias_dco ibias_buf bias
xcoil tp tn vdda 0 coil
xcore tp tn vdda 0 {ibias_node} {en} {coarse} {fine} dco_core
xbuffer tp tn ibias_buf vdda 0 ck_ser ck_div cml2cmos

* serializer load
xser_a ck_ser 0 0 vddi vddi ser_a sky130_fd_sc_hd__clkinv_4
xser_b ck_ser 0 0 vddi vddi ser_b sky130_fd_sc_hd__clkinv_4
cser_wire ck_ser 0 30f
"""


def static_codes(coarse, count):
    lines = ["* static codes"]
    for bit, value in enumerate(code_bits(coarse, COARSE_BITS)):
        lines.append(f"rc{bit} c{bit} {'vddi' if value else '0'} 100")
    for unit, value in enumerate(thermometer(count)):
        lines.append(f"rf{unit} f{unit} {'vddi' if value else '0'} 100")
    return "\n".join(lines) + "\n"


def start_conditions(vdd, coarse=None, count=None):
    """Tank nodes apart at the operating point, so the oscillator starts at once
    while every bias settles from its DC solution.

    The logic's outputs are unknown until d_cosim first answers, 1.5 ns in, so
    the code lines start at the preset levels. The kit inverters then hold
    them, and a coarse line, with nanofarads-per-ampere of gate load, has
    no time to move in between."""
    lines = [f".ic v(tp)={vdd + 0.3:.3f} v(tn)={vdd - 0.3:.3f}"]
    if coarse is not None:
        lines += [f".ic v(c{bit})={vdd if value else 0}" for bit, value in enumerate(code_bits(coarse, COARSE_BITS))]
        lines += [f".ic v(d{unit})={vdd if value else 0}" for unit, value in enumerate(thermometer(count))]
    return "\n".join(lines) + "\n"


def enable_edge(corner):
    """The DCO's start-up bypass as it stands just after the enable edge.

    The deck starts with the enable high, from the operating point, so the
    one-shot that holds the tail-gate filter's bypass for the first 85 ns is
    set by hand. It carries away the charge that the tank's first swings pump
    onto the tail gate; without it the tail gate recovers through its filter
    alone, and the deck's frequency crept for some 300 ns at ss_cold. The node
    is looked up by its net, since a drawn core names it flat (xpair_armed)."""
    text = "\n".join([corner.netlist.read_text(), dco.DCO_CORE.read_text(), tank()])
    return f".ic v({net_node(text, 'xcore.xpair.armed')})={corner.vdd}\n"


def oscillator_deck(corner, coarse, count, stop):
    step = 1 / TARGET / STEPS_PER_CYCLE
    return f"""* oscillator at a static code
{corner.includes("circuits/dco_core.spice")}
.include {KIT_CELLS}
{supplies(corner.vdd)}
{tank()}
{static_codes(coarse, count)}
{start_conditions(corner.vdd)}
.option klu rshunt=1e12
.control
set num_threads=1
tran {step:.4g} {stop:.4g}
wrdata oscillator.dat v(tp) v(tn)
.endc
.end
"""


def oscillator_frequency(corner, coarse, count):
    """Tank frequency from differential zero crossings after start-up."""
    stop = 14e-9
    run(oscillator_deck(corner, coarse, count, stop), corner.folder, "oscillator")
    time, wave = read_table(corner.folder / "oscillator.dat", ["tp", "tn"])
    return frequency(time, wave["tp"] - wave["tn"], 0.0, start=6e-9)


def band_centre(corner, coarse, at_preset):
    """Fine code that puts the band at the target, and the band's fine gain,
    from the frequency at the preset code and one more run at fine code 11."""
    bottom = oscillator_frequency(corner, coarse, 11)
    gain = (at_preset - bottom) / (11 - PRESET_CODE)
    if gain <= 0:
        raise SimulationError(f"fine bank gain {gain:.4g} Hz per unit is not positive")
    return PRESET_CODE + (at_preset - TARGET) / gain, gain


def choose_band(corner):
    """Coarse code whose band puts the target nearest the middle fine code.

    This stands in for band search, which is not built yet. The tank
    capacitance is close to linear in the coarse code, so 1/f^2 is too, and a
    bracketed interpolation in 1/f^2 finds the crossing in a few runs. The
    coarse code rises as the frequency falls."""
    top = (1 << COARSE_BITS) - 1
    measured = {code: oscillator_frequency(corner, code, PRESET_CODE) for code in (0, top)}
    if not measured[top] < TARGET <= measured[0]:
        raise SimulationError(f"{TARGET:.4g} Hz lies outside {measured[top]:.4g} to {measured[0]:.4g} Hz")
    low, high = 0, top
    while high - low > 1:
        inverse = {code: measured[code] ** -2 for code in (low, high)}
        guess = low + (TARGET ** -2 - inverse[low]) / (inverse[high] - inverse[low]) * (high - low)
        code = min(max(int(round(guess)), low + 1), high - 1)
        measured[code] = oscillator_frequency(corner, code, PRESET_CODE)
        if measured[code] >= TARGET:
            low = code
        else:
            high = code
    candidates = [(code, *band_centre(corner, code, measured[code])) for code in (low, high)]
    coarse, centre, gain = min(candidates, key=lambda band: abs(band[1] - MIDDLE_CODE))
    if not 4 <= centre <= 11:
        raise SimulationError(f"coarse code {coarse} puts {TARGET:.4g} Hz at fine code {centre:.2f}")
    return coarse, centre, gain


def blocks():
    data = " ".join(f"d{unit}" for unit in range(FINE_UNITS))
    fine = " ".join(f"f{unit}" for unit in range(FINE_UNITS))
    return f"""* divider, snapshot, phase detector and retime
xdivider ck_div restart q0 q1 q2 q3 q4 vdda 0 divider
xsnapshot ref ck_div q0 q1 q2 q3 q4 0 snapshot_restart s0 s1 s2 s3 s4 vdda 0 snapshot
xdetector ref q4 early vdda 0 bbpd
xretime q4 {data} {fine} vdda 0 retime

* logic inputs, each loaded as a kit gate input
xsnap_load snapshot_restart 0 0 vddi vddi snapshot_restart_n sky130_fd_sc_hd__inv_1
""" + logic_loads()


def logic_loads():
    """Kit gate loads on the snapshot word and the detector output, and the ckv32 clock tree stand-in."""
    return "\n".join(f"xs{bit}_load s{bit} 0 0 vddi vddi s{bit}_n sky130_fd_sc_hd__inv_1" for bit in range(5)) + """
xearly_load early 0 0 vddi vddi early_n sky130_fd_sc_hd__inv_1

* logic clock tree stand-in
xclock_a q4 0 0 vddi vddi ckv32_n sky130_fd_sc_hd__inv_2
xclock_b ckv32_n 0 0 vddi vddi ckv32_logic sky130_fd_sc_hd__inv_4
"""


def code_drives():
    """One kit inverter from each inverted logic output onto its coarse or fine code line."""
    lines = [f"xcoarse_drive{bit} coarse_n{bit} 0 0 vddi vddi c{bit} sky130_fd_sc_hd__inv_1"
             for bit in range(COARSE_BITS)]
    lines += [f"xfine_drive{unit} fine_n{unit} 0 0 vddi vddi d{unit} sky130_fd_sc_hd__inv_1"
              for unit in range(FINE_UNITS)]
    return "\n".join(lines) + "\n"


def reference_source(vdd, edges):
    """REF source with a rising edge starting at each of the given times, high for half a period."""
    edges = np.asarray(edges, dtype=float)
    period = 1 / REFERENCE
    if edges.size == 0 or not edges[0] > 0 or np.any(np.diff(edges) < 0.6 * period):
        raise SimulationError("REF edges must start after time zero and lie about a period apart")
    points = ["0 0"]
    for edge in edges:
        for at, level in ((edge, 0), (edge + 50e-12, vdd), (edge + 0.5 * period, vdd),
                          (edge + 0.5 * period + 50e-12, 0)):
            points.append(f"{at * 1e12:.4f}p {level}")
    return "pwl(" + "\n+ ".join(points) + ")"


def reference(vdd, first_edge, stop=None, step_at=None, step=0.0, edges=None):
    """REF from a crystal oscillator's CMOS output through two kit inverters.

    With step_at, every edge from the first one at or after step_at comes
    step later, so the source is written out edge by edge up to stop. With
    edges, the source's rising edges start at those times."""
    period = 1 / REFERENCE
    if edges is not None:
        source = reference_source(vdd, edges)
    elif not first_edge > 0:
        raise SimulationError(f"first REF edge at {first_edge:.4g} s")
    elif step_at is None:
        source = f"pulse(0 {vdd} {first_edge:.6g} 50p 50p {0.5 * period - 50e-12:.6g} {period:.6g})"
    else:
        # Edges k < count start before stop, and edges from stepped on come step late
        count = int(np.ceil((stop - first_edge) / period - 1e-6))
        stepped = int(np.ceil((step_at - first_edge) / period - 1e-6))
        index = np.arange(count)
        source = reference_source(vdd, first_edge + index * period + np.where(index >= stepped, step, 0.0))
    return f"""* reference clock
vref_source ref_source 0 {source}
xref_a ref_source 0 0 vddi vddi ref_n sky130_fd_sc_hd__inv_2
xref_b ref_n 0 0 vddi vddi ref sky130_fd_sc_hd__inv_4
"""


def restart(vdd):
    """The divider restart, held from power-up and released once the tank runs.

    The sequencer that will drive it is not built, so the bench drives it
    through a kit inverter."""
    return f"""* divider restart
vrestart_source restart_n 0 pwl(0 0 {RESTART_AT:.6g} 0 {RESTART_AT + 50e-12:.6g} {vdd})
xrestart restart_n 0 0 vddi vddi restart sky130_fd_sc_hd__inv_2
"""


@dataclass
class Placement:
    """ckv32's start in the held loop deck, and the delay of the REF path.

    The closed-loop run repeats the same start, so its ckv32 edges land at
    these times until the loop moves the code."""

    clock_edges: np.ndarray
    dco_period: float
    ref_delay: float

    def expected_edge(self, index):
        """Time of ckv32 edge index after the restart at the held code."""
        last = self.clock_edges.size - 1
        return self.clock_edges[min(index, last)] + max(index - last, 0) * DIVISION * self.dco_period

    def source_edge(self, index, skew):
        """REF source edge that puts ckv32 edge index skew late of REF."""
        return self.expected_edge(index) - skew - self.ref_delay


def held_run(corner, coarse, preset_word, name, stop, edges):
    """The loop deck with its reset held, so that the logic shows the presets throughout."""
    run(loop_deck(corner, coarse, preset_word, None, stop, release=False, edges=edges, name=name),
        corner.folder, name)
    time, wave = read_table(corner.folder / f"{name}.dat", WAVES)
    level = corner.vdd / 2
    clock_edges = crossings(time, wave["q4"], level, "rise")
    return time, wave, clock_edges[clock_edges > RESTART_AT]


def place(corner, coarse, preset_word):
    """ckv32's edges after the restart up to ALIGNED_EDGE, the DCO period before the last and the REF path's delay."""
    stop = RESTART_AT + PLACEMENT_CYCLES / REFERENCE
    edges = PROBE_EDGE + np.arange(int(PLACEMENT_CYCLES)) / REFERENCE
    time, wave, clock_edges = held_run(corner, coarse, preset_word, "placement", stop, edges)
    level = corner.vdd / 2
    ref_edges = crossings(time, wave["ref"], level, "rise")
    if ref_edges.size < 1 or clock_edges.size <= ALIGNED_EDGE:
        raise SimulationError("placement run: too few REF or ckv32 edges")
    clock_edges = clock_edges[:ALIGNED_EDGE + 1]
    dco_edges = crossings(time, wave["ck_div"], level, "rise")
    last = dco_edges[(dco_edges > clock_edges[-2]) & (dco_edges <= clock_edges[-1])]
    if last.size < DIVISION - 2:
        raise SimulationError(f"placement run: {last.size} DCO edges in the last ckv32 period")
    return Placement(clock_edges, float(np.mean(np.diff(last))), float(ref_edges[0] - PROBE_EDGE))


def walk_edges(placement):
    """REF source edges of the timing run.

    REF runs on from the probe edge until the walk, whose edges put the
    ckv32 edges after ALIGNED_EDGE WALK_SKEWS late of REF."""
    first = ALIGNED_EDGE + 1
    walk = np.array([placement.source_edge(first + index, skew) for index, skew in enumerate(WALK_SKEWS)])
    lead = PROBE_EDGE + np.arange(int(PLACEMENT_CYCLES)) / REFERENCE
    return np.concatenate((lead[lead < walk[0] - 0.6 / REFERENCE], walk))


def deck_timing(corner, coarse, preset_word, placement, gain):
    """Fine code at which the held deck's DCO runs at the target, and the deck's own flip point.

    The held deck runs at the preset's integer code with the divider,
    snapshot, detector and retime working around it as they do in the loop,
    so its ckv32 frequency after FREQUENCY_FROM gives the word. The detector
    in the loop decides on the slope of the loaded q4 edge, 4 to 9 ps from
    the detector bench's flip point, so the walk finds the flip point where
    it stands in this deck."""
    edges = walk_edges(placement)
    stop = RESTART_AT + TIMING_CYCLES / REFERENCE
    time, wave, clock_edges = held_run(corner, coarse, preset_word, "timing", stop, edges)
    level = corner.vdd / 2
    centre = lockcheck.deck_centre(time, wave["q4"], level, FREQUENCY_FROM, preset_word >> 7, gain, TARGET)

    walked = clock_edges[ALIGNED_EDGE + 1:ALIGNED_EDGE + 1 + WALK_SKEWS.size]
    if walked.size != WALK_SKEWS.size:
        raise SimulationError(f"timing run: {walked.size} ckv32 edges in a walk of {WALK_SKEWS.size}")
    ref_edges = crossings(time, wave["ref"], level, "rise")
    skews = pd.paired_skews(ref_edges, walked, window=0.25 / REFERENCE)
    decisions = pd.decide(pd.levels_at(time, wave["early"], walked + 0.5 / REFERENCE), corner.vdd)
    np.savetxt(corner.folder / "walk.txt", np.column_stack((skews * 1e12, decisions)),
               header="skew_ps decision, ckv32 minus REF in the held deck", fmt="%.3f %d")
    return centre, pd.flip_point(skews, decisions)


def logic(coarse, preset_word, release, start_fine=False):
    """d_cosim instance, its bridges and the inverters into the analog inputs."""
    integ_bits = [(preset_word >> bit) & 1 for bit in range(11)]
    coarse_bits = code_bits(coarse, COARSE_BITS)
    ties = lambda bits: " ".join("logic_high" if bit else "logic_low" for bit in reversed(bits))
    coarse_out = " ".join(f"coarse_bit{bit}" for bit in reversed(range(COARSE_BITS)))
    fine_out = " ".join(f"fine_bit{unit}" for unit in reversed(range(FINE_UNITS)))
    coarse_n = " ".join(f"coarse_n{bit}" for bit in reversed(range(COARSE_BITS)))
    fine_n = " ".join(f"fine_n{unit}" for unit in reversed(range(FINE_UNITS)))
    reset_high = 1.8 if release else 0
    return f"""* loop logic
vreset_source reset_source 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 50e-12:.6g} {reset_high})
ainputs [ckv32_logic early reset_source vddi 0] [clock_bit early_bit reset_bit logic_high logic_low] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* d_cosim takes each vector most significant bit first. The first input is
* start_fine, and the first output the gear, which goes to a probe node alone.
acosim [{ties([start_fine])} {ties(integ_bits)} {ties(coarse_bits)} early_bit reset_bit clock_bit]
+ [gear_bit {coarse_out} {fine_out}] loop_logic
.model loop_logic d_cosim(simulation="{COSIM}" delay=1.5n)

aoutputs [{coarse_out} {fine_out}] [{coarse_n} {fine_n}] to_analog
agear [gear_bit] [fine_gear] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
""" + code_drives()


def loop_deck(corner, coarse, preset_word, first_edge, stop, release=True, step_at=None, edges=None,
              start_fine=False, name="loop"):
    step = 1 / TARGET / STEPS_PER_CYCLE
    fine = " + ".join(f"v(f{unit})" for unit in range(FINE_UNITS))
    return f"""* closed loop on transistors
{corner.includes("circuits/dco_core.spice")}
.include {KIT_CELLS}
{supplies(corner.vdd)}
{tank()}
{blocks()}
{reference(corner.vdd, first_edge, stop, step_at, STEP, edges)}
{restart(corner.vdd)}
{logic(coarse, preset_word, release, start_fine)}
{start_conditions(corner.vdd, coarse, preset_word >> 7)}
{enable_edge(corner)}
* fine code probe, not part of the loop
bcount fine_count 0 v=({fine})/{corner.vdd}

.option klu rshunt=1e12
.control
set num_threads=1
optran 1 1 1 20p 4n 0
tran {step:.4g} {stop:.4g}
wrdata {name}.dat v(ref) v(q4) v(ck_div) v(fine_count) i(vanalog) v(fine_gear) v(early)
rusage totiter traniter tranpoints
.endc
.end
"""


def fitted_model(corner):
    """The corner's model as the model bench builds it: the fitted tank and its band, the divider's
    ripple delay and the detector's flip point from their block decks."""
    tank, band, _ = dco.fit_corner_tank(corner, TARGET)
    offset = detector.measure(corner)["offset"]
    return LoopParameters(tank, band, divider.ripple_delay(corner), offset, RETIME_DELAY)


def main():
    corner = Corner.from_environment()
    if not COSIM.exists():
        raise SimulationError(f"{COSIM} is missing; run 'make cosim' first")
    deck_ns = 0.0

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fitted_model, corner)

        # Presets from the held deck. The oscillator deck's fit lies up to 0.4
        # unit from the word at which the loop deck runs at the target, and the
        # detector flips 4 to 9 ps from its bench's flip point in the loop, so
        # both are read in the loop deck itself.
        coarse, fitted, gain = choose_band(corner)
        held = int(round(fitted * 128))
        placement = place(corner, coarse, held)
        centre, flip = deck_timing(corner, coarse, held, placement, gain)
        deck_ns += (2 * RESTART_AT + (PLACEMENT_CYCLES + TIMING_CYCLES) / REFERENCE) * 1e9
        if not 4 <= centre <= 11:
            raise SimulationError(f"the loop deck puts {TARGET:.4g} Hz at fine code {centre:.2f}")
        preset_word = int(round(centre * 128))

        # Closed loop, started in lock in the fine gear with ckv32 START_PHASE
        # late of the flip point; the judged window, then the REF step
        # The held runs show the fine units of the held word, the closed run
        # those of the deck's word from the start, and each unit more holds
        # ckv32 back by the unit-cycle gain every reference cycle up to the
        # aligned edge
        units = (preset_word >> 7) - (held >> 7)
        lag = units * lockcheck.unit_cycle_gain(gain) * (placement.clock_edges[ALIGNED_EDGE] - RESTART_AT) * REFERENCE
        aligned = placement.source_edge(ALIGNED_EDGE, flip + START_PHASE) + lag
        first_edge = aligned
        while first_edge > RESTART_AT + 1 / REFERENCE:
            first_edge -= 1 / REFERENCE
        judged_end = aligned + (START_CYCLES + JUDGED_CYCLES + 0.5) / REFERENCE
        step_at = aligned + (START_CYCLES + JUDGED_CYCLES + 1) / REFERENCE
        stop = step_at + (STEP_CYCLES + 1) / REFERENCE
        run(loop_deck(corner, coarse, preset_word, first_edge, stop, step_at=step_at, start_fine=True),
            corner.folder, "loop")
        deck_ns += stop * 1e9
        parameters = fitting.result()

    time, wave = read_table(corner.folder / "loop.dat", WAVES)
    before = time <= judged_end
    result = lockcheck.judge(time[before], wave["ref"][before], wave["q4"][before], wave["ck_div"][before],
                             wave["fine_count"][before], -wave["supply"][before], corner.vdd, JUDGED_CYCLES)

    # The first START_CYCLES after the start: every count right, and the
    # phase moving back towards where it settles
    start = lockcheck.start_cycles(time, wave["ref"], wave["q4"], wave["ck_div"], corner.vdd,
                                   aligned + placement.ref_delay, result.settled_phase, START_CYCLES)

    # Settling run on the fitted model from the presets with a phase error
    settled = settling.settle(parameters, SETTLE_PHASE, SETTLE_CYCLES, JUDGED_CYCLES)
    np.savetxt(corner.folder / "settling.txt", np.column_stack((np.arange(SETTLE_CYCLES), settled.phases * 1e12)),
               header="cycle model_ps, ckv32 minus REF from the detector's flip point, settling run", fmt="%.3f")

    # REF step in the fine gear. The model answers it from the transistor
    # loop's own logic state at the step, replayed from the presets through
    # the decisions that the logic took, with ckv32 where the transistor's
    # stood against the flip point in the loop.
    stepped = lockcheck.step_response(time, wave["ref"], wave["q4"], corner.vdd, step_at, STEP, JUDGED_CYCLES,
                                      STEP_CYCLES)
    fine_from = lockcheck.fine_gear_since(time, wave["q4"], wave["gear"], corner.vdd, stepped.last_edge)
    edges = lockcheck.loop_edges(time, wave["ref"], wave["q4"], wave["early"], wave["fine_count"], corner.vdd,
                                 RESET_RELEASE + 25e-12, step_at, STEP)
    replayed = replay.replay(coarse, preset_word, True, edges.decisions, edges.counts)
    held_from = replayed.fine_from(edges.step_edge)
    if held_from is None:
        raise SimulationError("the replayed logic is not in the fine gear at the step")
    held = slice(held_from, edges.step_edge)
    loop_flip = lockcheck.flip_point(edges.skews[held], edges.decisions[held])
    bank = lockcheck.in_loop_gain(edges.phases[held], edges.counts[held])
    model, model_fine = replay.step_response(parameters, replayed, edges.step_edge,
                                             edges.phases[edges.step_edge] - loop_flip.phase, bank.balance,
                                             STEP, JUDGED_CYCLES, STEP_CYCLES)
    np.savetxt(corner.folder / "step_response.txt",
               np.column_stack((np.arange(STEP_CYCLES), stepped.response * 1e12, model * 1e12)),
               header=f"cycle transistor_ps model_ps, ckv32 phase after REF stepped by {STEP * 1e12:g} ps",
               fmt="%.3f")
    transistor_fine = fine_from is not None and fine_from <= stepped.first_judged_edge
    locked = result.locked and start.counts_ok and start.corrected and settled.locked

    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {centre:.3f}")
    print(f"oscillator_fine = {fitted:.3f}")
    print(f"fine_gain_mhz = {gain / 1e6:.4f}")
    print(f"deck_flip_ps = {flip * 1e12:.2f}")
    print(f"start_phase_ps = {result.start_phase * 1e12:.2f}")
    print(f"settled_phase_ps = {result.settled_phase * 1e12:.2f}")
    print(f"start_error_ps = {start.start_error * 1e12:.2f}")
    print(f"start_correction_ps = {start.correction * 1e12:.2f}")
    print(f"start_counts_ok = {int(start.counts_ok)}")
    print(f"phase_pp_ps = {result.phase_pp * 1e12:.2f}")
    print(f"phase_drift_ps = {result.phase_drift * 1e12:.2f}")
    print(f"mean_fine_code = {result.mean_code:.3f}")
    print(f"counts_ok = {int(result.counts_ok)}")
    print(f"power_mw = {result.power * 1e3:.3f}")
    print(f"fine_gear_from_ns = {fine_from * 1e9 if fine_from is not None else float('nan'):.1f}")
    print(f"settle_fine_from = {settled.fine_from if settled.fine_from is not None else -1}")
    print(f"settle_phase_pp_ps = {settled.phase_pp * 1e12:.2f}")
    print(f"settle_drift_ps = {settled.phase_drift * 1e12:.2f}")
    print(f"settle_locked = {int(settled.locked)}")
    print(f"in_loop_gain_ps = {bank.gain * 1e12:.4f}")
    print(f"deck_gain_ps = {lockcheck.unit_cycle_gain(gain) * 1e12:.4f}")
    print(f"in_loop_share = {bank.share:.3f}")
    print(f"in_loop_balance = {bank.balance:.3f}")
    print(f"in_loop_residual_ps = {bank.residual * 1e12:.4f}")
    print(f"loop_flip_ps = {loop_flip.phase * 1e12:.2f}")
    print(f"step_fine_gear = {int(transistor_fine)}")
    print(f"model_step_fine_gear = {int(model_fine)}")
    print(f"deck_ns = {deck_ns:.0f}")
    print(f"locked = {int(locked)}")

    # A response in which either loop left the fine gear is not the fine gear's
    if transistor_fine and model_fine:
        agreement = spectra.agreement_pct(model, stepped.response, STEP, average=STEP_AVERAGE)
        print(f"agreement_pct = {agreement:.2f}")
    else:
        print("loop: a loop left the fine gear between the judged window and the step's end, "
              "so no agreement is given", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
