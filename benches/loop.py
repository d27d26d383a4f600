"""Closed loop on transistors with the loop logic co-simulated."""

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll import dco, detector, divider, lockcheck
from txpll.measure import MeasurementError, crossings, frequency
from txpll.model import figures, spectra
from txpll.model.loop import RETIME_DELAY, LoopParameters, band_tank
from txpll.spice import KIT_CELLS, ROOT, Corner, SimulationError, read_table, run

REFERENCE = 100e6
TARGET = 3.2e9
COARSE_BITS = 9
FINE_UNITS = 16
PRESET_CODE = 8
MIDDLE_CODE = 7.5
STEPS_PER_CYCLE = 50
COSIM = ROOT / "build/cosim/txpll_cosim.so"

# Start-up and the run, in reference cycles
RESTART_AT = 2e-9
RESET_RELEASE = 8e-9
LOOP_CYCLES = 91
JUDGED_CYCLES = 20
START_PHASE = 25e-12

# REF phase step in the fine gear, after the judged window. In the model a
# step of 4 ps is taken up within the fine gear's fall-back run of 64 at
# every corner. The responses are compared through a running mean, which
# takes out the modulator's dither of about 0.5 ps rms that the two loops
# do not place alike.
STEP = 4e-12
STEP_CYCLES = 40
STEP_AVERAGE = 8

# The timing run holds the presets for TIMING_CYCLES reference cycles and reads
# the deck's frequency from FREQUENCY_FROM on. The deck's DCO creeps for some
# 300 ns after its start: at ss_cold the oscillator's swing is still growing,
# and at tt the held deck rose 0.13 MHz between 40 and 100 ns.
TIMING_CYCLES = 40
FREQUENCY_FROM = 300e-9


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


def reference(vdd, first_edge, stop=None, step_at=None, step=0.0):
    """REF from a crystal oscillator's CMOS output through two kit inverters.

    With step_at, every edge from the first one at or after step_at comes
    step later, so the source is written out edge by edge up to stop."""
    period = 1 / REFERENCE
    if not first_edge > 0:
        raise SimulationError(f"first REF edge at {first_edge:.4g} s")
    if step_at is None:
        source = f"pulse(0 {vdd} {first_edge:.6g} 50p 50p {0.5 * period - 50e-12:.6g} {period:.6g})"
    else:
        # Edges k < count start before stop, and edges from stepped on come step late
        count = int(np.ceil((stop - first_edge) / period - 1e-6))
        stepped = int(np.ceil((step_at - first_edge) / period - 1e-6))
        points = ["0 0"]
        for index in range(count):
            edge = first_edge + index * period + (step if index >= stepped else 0.0)
            for at, level in ((edge, 0), (edge + 50e-12, vdd), (edge + 0.5 * period, vdd),
                              (edge + 0.5 * period + 50e-12, 0)):
                points.append(f"{at * 1e12:.4f}p {level}")
        source = "pwl(" + "\n+ ".join(points) + ")"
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


def plan_reference(corner, coarse, preset_word):
    """First REF edge that puts ckv32 START_PHASE late once the loop runs, and
    the held deck's ckv32 waveform for its frequency.

    The loop deck is run once with its reset held, so the logic shows the
    presets throughout. Its second and third ckv32 edges after the restart and
    the delay of the REF path place REF, and the closed-loop run repeats the
    same start, so its ckv32 edges land at the same times until the loop moves
    the code. The run goes on for TIMING_CYCLES, past the deck's slow start,
    so that its last ckv32 periods give the DCO's frequency at the preset's
    integer code with the divider, snapshot, detector and retime working
    around it as they do in the loop."""
    probe_edge = 5e-9
    stop = RESTART_AT + TIMING_CYCLES / REFERENCE
    run(loop_deck(corner, coarse, preset_word, probe_edge, stop, release=False), corner.folder, "timing")
    time, wave = read_table(corner.folder / "timing.dat", ["ref", "q4", "ck_div", "fine_count", "supply", "gear"])
    level = corner.vdd / 2
    ref_edges = crossings(time, wave["ref"], level, "rise")
    clock_edges = crossings(time, wave["q4"], level, "rise")
    clock_edges = clock_edges[clock_edges > RESTART_AT]
    if ref_edges.size < 1 or clock_edges.size < 3:
        raise SimulationError("timing run: too few REF or ckv32 edges")
    ref_delay = ref_edges[0] - probe_edge
    period = clock_edges[2] - clock_edges[1]
    aim = clock_edges[2] + period - START_PHASE
    first_edge = aim - ref_delay
    while first_edge > RESTART_AT + 1 / REFERENCE:
        first_edge -= 1 / REFERENCE
    return first_edge, (time, wave["q4"], level)


def logic(coarse, preset_word, release):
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

* d_cosim takes each vector most significant bit first; the first input,
* start_fine, is low, so the loop starts in the acquisition gear, and the first
* output is the gear, which goes to a probe node alone
acosim [logic_low {ties(integ_bits)} {ties(coarse_bits)} early_bit reset_bit clock_bit]
+ [gear_bit {coarse_out} {fine_out}] loop_logic
.model loop_logic d_cosim(simulation="{COSIM}" delay=1.5n)

aoutputs [{coarse_out} {fine_out}] [{coarse_n} {fine_n}] to_analog
agear [gear_bit] [fine_gear] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
""" + code_drives()


def loop_deck(corner, coarse, preset_word, first_edge, stop, release=True, step_at=None):
    step = 1 / TARGET / STEPS_PER_CYCLE
    fine = " + ".join(f"v(f{unit})" for unit in range(FINE_UNITS))
    return f"""* closed loop on transistors
{corner.includes("circuits/dco_core.spice")}
.include {KIT_CELLS}
{supplies(corner.vdd)}
{tank()}
{blocks()}
{reference(corner.vdd, first_edge, stop, step_at, STEP)}
{restart(corner.vdd)}
{logic(coarse, preset_word, release)}
{start_conditions(corner.vdd, coarse, preset_word >> 7)}
* fine code probe, not part of the loop
bcount fine_count 0 v=({fine})/{corner.vdd}

.option klu rshunt=1e12
.control
set num_threads=1
optran 1 1 1 20p 4n 0
tran {step:.4g} {stop:.4g}
wrdata {'loop' if release else 'timing'}.dat v(ref) v(q4) v(ck_div) v(fine_count) i(vanalog) v(fine_gear)
rusage totiter traniter tranpoints
.endc
.end
"""


def model_response(centre, gain, preset_word, result):
    """The model's start from the transistor run's presets and start error, over the same edges.

    Its tank is the chosen band's two oscillator runs. The divider's delay
    moves every edge alike, so it is left at zero, and phases are measured
    from the settled phase, so the detector's offset drops out too. This
    start is plotted beside the transistors' own and is not the row."""
    frequency = TARGET + (centre - PRESET_CODE) * gain
    parameters = LoopParameters(band_tank(frequency, gain, PRESET_CODE), 0, 0.0, 0.0, RETIME_DELAY)
    return figures.start_response(parameters, result.start_error, preset_word / 128, result.phases.size,
                                  JUDGED_CYCLES + 1)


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

    # The oscillator deck's fit can lie 0.4 unit from the word at which the
    # loop deck runs at the target: at ss_cold the oscillator is still
    # settling in the fit's window, and at ff_cold the divider, snapshot,
    # detector and retime move the loop deck's DCO. The middle gear does not
    # walk that off within the run, so the integrator is preset to the loop
    # deck's own word, read with the presets held. txpll_top leaves
    # acquisition at the loop monitor's mean word, which the logic bench puts
    # within about 0.04 unit of the one it needs.
    coarse, fitted, gain = choose_band(corner)
    held = int(round(fitted * 128))
    first_edge, (time, clock, level) = plan_reference(corner, coarse, held)
    centre = lockcheck.deck_centre(time, clock, level, FREQUENCY_FROM, held >> 7, gain, TARGET)
    if not 4 <= centre <= 11:
        raise SimulationError(f"the loop deck puts {TARGET:.4g} Hz at fine code {centre:.2f}")
    preset_word = int(round(centre * 128))

    # The judged window ends where the run without the step ended, and REF
    # steps at its next edge
    judged_end = RESET_RELEASE + LOOP_CYCLES / REFERENCE
    step_at = first_edge + np.ceil((judged_end - first_edge) * REFERENCE) / REFERENCE
    stop = step_at + (STEP_CYCLES + 1.5) / REFERENCE
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fitted_model, corner)
        run(loop_deck(corner, coarse, preset_word, first_edge, stop, step_at=step_at), corner.folder, "loop")
        parameters = fitting.result()
    time, wave = read_table(corner.folder / "loop.dat", ["ref", "q4", "ck_div", "fine_count", "supply", "gear"])
    before = time <= judged_end
    result = lockcheck.judge(time[before], wave["ref"][before], wave["q4"][before], wave["ck_div"][before],
                             wave["fine_count"][before], -wave["supply"][before], corner.vdd, JUDGED_CYCLES)

    # the start, against the start model's, over the edges before the judged window
    start_model = model_response(centre, gain, preset_word, result)
    compared = result.phases.size - (JUDGED_CYCLES + 1)
    start_agreement = spectra.agreement_pct(start_model[:compared], result.response[:compared], result.start_error)
    np.savetxt(corner.folder / "start_response.txt",
               np.column_stack((np.arange(start_model.size), result.response * 1e12, start_model * 1e12)),
               header="edge transistor_ps model_ps, from the settled phase", fmt="%.3f")

    # REF step in the fine gear, against the fitted model's
    stepped = lockcheck.step_response(time, wave["ref"], wave["q4"], corner.vdd, step_at, STEP, JUDGED_CYCLES,
                                      STEP_CYCLES)
    fine_from = lockcheck.fine_gear_since(time, wave["q4"], wave["gear"], corner.vdd, stepped.last_edge)
    model, model_fine = figures.fine_step_response(parameters, STEP, JUDGED_CYCLES, STEP_CYCLES)
    np.savetxt(corner.folder / "step_response.txt",
               np.column_stack((np.arange(STEP_CYCLES), stepped.response * 1e12, model * 1e12)),
               header=f"cycle transistor_ps model_ps, ckv32 phase after REF stepped by {STEP * 1e12:g} ps",
               fmt="%.3f")
    transistor_fine = fine_from is not None and fine_from <= stepped.first_judged_edge

    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {centre:.3f}")
    print(f"oscillator_fine = {fitted:.3f}")
    print(f"fine_gain_mhz = {gain / 1e6:.4f}")
    print(f"start_phase_ps = {result.start_phase * 1e12:.2f}")
    print(f"settled_phase_ps = {result.settled_phase * 1e12:.2f}")
    print(f"start_error_ps = {result.start_error * 1e12:.2f}")
    print(f"start_ratio = {result.start_ratio:.2f}")
    print(f"phase_pp_ps = {result.phase_pp * 1e12:.2f}")
    print(f"phase_drift_ps = {result.phase_drift * 1e12:.2f}")
    print(f"mean_fine_code = {result.mean_code:.3f}")
    print(f"counts_ok = {int(result.counts_ok)}")
    print(f"power_mw = {result.power * 1e3:.3f}")
    print(f"start_agreement_pct = {start_agreement:.2f}")
    print(f"fine_gear_from_ns = {fine_from * 1e9 if fine_from is not None else float('nan'):.1f}")
    print(f"step_fine_gear = {int(transistor_fine)}")
    print(f"model_step_fine_gear = {int(model_fine)}")
    print(f"locked = {int(result.locked)}")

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
