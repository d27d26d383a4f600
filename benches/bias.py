#!/usr/bin/env python3
"""Bias start from enable, with the DCO tail and the buffer as its loads."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll.dco import DCO_CORE, code_lines, summed, tail_probes
from txpll.measure import MeasurementError, crossings
from txpll.spice import KIT_CELLS, Corner, SimulationError, read_table, run, values

ENABLE_AT = 20e-9
STOP = 1000e-9
MAX_STEP = 20e-12
AVERAGE = 2e-9
START_COARSE = 256
START_FINE = 8
TOLERANCE = 0.1
FINAL_WINDOW = 20e-9
FINAL_DRIFT_SPAN = 100e-9
END_DRIFT = 0.01
OPERATING_AGREEMENT = 0.05
REFERENCE_PERIOD = 10e-9
BIAS_CYCLES = 16

# Drain currents by name, the cores' in their diode branches. The DCO tail's
# transistors are found by their nets, so that a drawn pair's fingers add up.
CURRENTS = ("dco_tail", "buffer_bias", "constant_gm", "threshold")
NAMED = {
    "buffer_bias": "@m.xbuffer.xbd.msky130_fd_pr__nfet_01v8[id]",
    "constant_gm": "@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]",
    "threshold": "@m.xbias.xvp2.msky130_fd_pr__pfet_01v8_lvt[id]",
}


def settle_time(time, signal, final, since, tolerance=TOLERANCE):
    """Time from since after which the signal stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(signal)) and np.isfinite(final)) or final == 0:
        raise MeasurementError("signal or final value is not finite, or the final value is zero")
    if not time[0] <= since < time[-1]:
        raise MeasurementError(f"start {since:.4g} s lies outside the run")
    after = time >= since
    time, signal = time[after], signal[after]
    band = tolerance * abs(final)
    outside = np.abs(signal - final) > band
    if outside[-1]:
        raise MeasurementError(f"never within {100 * tolerance:g} % of {final:.4g}")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # the crossing into the band, between the last sample outside and the next
    edge = final + np.sign(signal[last] - final) * band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = signal[last], signal[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - since)


def running_mean(time, signal, width):
    """Mean of the signal over the width before each sample, from the trapezoids of its samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    begin = np.maximum(time - width, time[0])
    span = time - begin
    mean = signal.copy()
    longer = span > 0
    mean[longer] = (area[longer] - np.interp(begin[longer], time, area)) / span[longer]
    return mean


def worst(settles):
    """Name and time of the slowest of several settle times."""
    if not settles:
        raise MeasurementError("no settle times")
    name = max(settles, key=lambda key: settles[key])
    return name, settles[name]


def circuit(corner, enable_source):
    """The bias with its loads: the DCO core's bias input, diode and tail filter, and the buffer's mirror.

    The DCO starts at the band that the sequencer enables it at."""
    coarse_bits, fine_units = code_lines(START_COARSE, START_FINE)
    return f"""{corner.includes("circuits/dco_core.spice")}
.include {KIT_CELLS}

* supply, up before the enable
vsupply vdd 0 {corner.vdd}

* enable through a kit inverter, for the bias and the DCO together
venable_source enable_n 0 {enable_source}
xenable enable_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
cenable en 0 5f

xbias en vdd 0 ibias_dco ibias_buf bias
cdco_wire ibias_dco 0 20f
cbuffer_wire ibias_buf 0 20f

* DCO core on its coil
vground vss 0 0
xcoil tp tn vdd vss coil
xcore tp tn vdd vss ibias_dco en {' '.join(coarse_bits)} {' '.join(fine_units)} dco_core

* buffer on the same tank nodes, into its loads
xbuffer tp tn ibias_buf vdd 0 ck_ser ck_div cml2cmos
xserial0 ck_ser 0 0 vdd vdd serial0 sky130_fd_sc_hd__clkinv_4
xserial1 ck_ser 0 0 vdd vdd serial1 sky130_fd_sc_hd__clkinv_4
cserial_wire ck_ser 0 30f
cdivider ck_div 0 15f
"""


def current_probes(corner, text):
    """Probes that add up to each current, by name."""
    core = "\n".join([corner.netlist.read_text(), DCO_CORE.read_text(), text])
    return {"dco_tail": tail_probes(core), **{name: [probe] for name, probe in NAMED.items()}}


def start_deck(corner, data_file):
    vdd = corner.vdd
    source = f"pwl(0 {vdd} {ENABLE_AT:.6g} {vdd} {ENABLE_AT + 50e-12:.6g} 0)"
    text = circuit(corner, source)
    probes = current_probes(corner, text)
    saved = " ".join(["v(en)", "v(tp)", "v(tn)"] + [probe for name in CURRENTS for probe in probes[name]])
    written = " ".join(["v(en)", "v(tp)", "v(tn)"] + [f"current_{name}" for name in CURRENTS])
    sums = "\n".join(line for name in CURRENTS for line in summed(f"current_{name}", probes[name]))
    return f"""* bias from enable, {corner.name}
{text}
.options method=trap
.control
set num_threads=1
save {saved}
tran {MAX_STEP:.4g} {STOP:.4g} 0 {MAX_STEP:.4g}
{sums}
wrdata {data_file} {written}
.endc
.end
"""


def final_deck(corner):
    text = circuit(corner, "dc 0")
    probes = current_probes(corner, text)
    lines = [f"* bias enabled, operating point, {corner.name}", text, ".control", "set num_threads=1", "op"]
    for name in CURRENTS:
        lines += summed(f"final_{name}", probes[name])
        lines.append(f"print final_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(corner):
    """Settle time of each current from the enable edge, and its value at the end of the run."""
    found = values(run(final_deck(corner), corner.folder, "bias_final"))
    try:
        operating = {name: found[f"final_{name}"] for name in CURRENTS}
    except KeyError as missing:
        raise MeasurementError(f"operating point: {missing} not printed") from None

    data_file = "bias_start.dat"
    run(start_deck(corner, data_file), corner.folder, "bias_start")
    time, wave = read_table(corner.folder / data_file, ["en", "tp", "tn"] + list(CURRENTS))
    enables = crossings(time, wave["en"], corner.vdd / 2, "rise")
    if enables.size != 1:
        raise MeasurementError(f"{enables.size} enable edges, not one")

    # The DCO oscillates by the end of the run, which moves its tail's mean
    # about 1 % from the operating point, so the end of the run is the final
    # value and the operating point only checks that the run found the same state.
    finals, settles = {}, {}
    for name in CURRENTS:
        current = running_mean(time, wave[name], AVERAGE)
        final = window_mean(time, current, time[-1] - FINAL_WINDOW, time[-1])
        earlier = window_mean(time, current, time[-1] - FINAL_WINDOW - FINAL_DRIFT_SPAN,
                              time[-1] - FINAL_DRIFT_SPAN)
        if abs(final - earlier) > END_DRIFT * abs(final):
            raise MeasurementError(f"{name}: still moving at the end of the run, {earlier:.4g} then {final:.4g} A")
        if abs(final - operating[name]) > OPERATING_AGREEMENT * abs(operating[name]):
            raise MeasurementError(f"{name}: {final:.4g} A at the end of the run against {operating[name]:.4g} A "
                                   "at the operating point")
        finals[name] = final
        settles[name] = settle_time(time, current, final, enables[0])
    return finals, settles


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    corner = Corner.from_environment()
    finals, settles = measure(corner)
    slowest, longest = worst(settles)
    figures = {
        "settle_ns": longest * 1e9,
        **{f"settle_{name}_ns": value * 1e9 for name, value in settles.items()},
        "dco_tail_ma": finals["dco_tail"] * 1e3,
        "buffer_bias_ua": finals["buffer_bias"] * 1e6,
        "constant_gm_ua": finals["constant_gm"] * 1e6,
        "threshold_ua": finals["threshold"] * 1e6,
        "wait_needed_cycles": int(np.ceil(2 * longest / REFERENCE_PERIOD)),
    }
    print(f"bias: slowest is {slowest}, the wait is {BIAS_CYCLES} reference cycles", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
