"""DCO decks at a corner: oscillator transients, bank capacitance by unit pattern, and the tank fit."""

import numpy as np

from txpll.measure import MeasurementError, frequency
from txpll.model.loop import choose_band
from txpll.spice import ROOT, SimulationError, kit_mosfets, net_node, read_table, run, values
from txpll.tank import COARSE_BITS, FINE_UNITS, TankParameters, fit_tank

STOP = 9e-9
SETTLE = 5e-9
MAX_STEP = 6e-12
TARGET = 3.2e9

# The bank deck prints into a file of its own, because ngspice's notes from
# the operating point can land in the middle of a printed line in the log
BANK_VALUES = "bank_values.txt"

CORE = "xcore"
DCO_CORE = ROOT / "circuits/dco_core.spice"


# Core nets and devices, schematic or extracted

def switch_paths():
    """Switch drains of both banks, as column name and schematic path."""
    paths = []
    for k in range(COARSE_BITS):
        paths += [(f"coarse{k}_{side}", f"{CORE}.xcoarse.xbit{k}.{side}") for side in ("ap", "an")]
    for j in range(FINE_UNITS):
        paths += [(f"fine{j}_{side}", f"{CORE}.xfine.xunit{j}.{side}") for side in ("ap", "an")]
    return paths


def switch_nodes(text):
    """Switch drains of both banks, as column name and simulator node."""
    return [(column, net_node(text, path)) for column, path in switch_paths()]


def tank_nodes(text):
    return {net_node(text, f"{CORE}.tp"), net_node(text, f"{CORE}.tn")}


def tail_node(text):
    return net_node(text, f"{CORE}.xpair.tail")


def tail_probes(text):
    """Drain current probes of the core's transistors that carry the pair's tail current.

    They are found by their nets, with a channel terminal on the tail and none
    on the tank, so that the fingers of an extracted tail count too."""
    tail, tank = tail_node(text), tank_nodes(text)
    probes = []
    for path, (model, nodes) in kit_mosfets(text, CORE).items():
        channel = {nodes["d"], nodes["s"]}
        if tail in channel and len(channel) == 2 and not channel & tank:
            probes.append(f"@m.{path}.m{model}[id]")
    if not probes:
        raise SimulationError(f"no transistor of {CORE} carries the tail current at {tail}")
    return probes


def summed(name, probes):
    """Control lines that add the probes into one vector.

    ngspice gives a MOSFET's [id] from the terminal that acts as its drain,
    whichever one the netlist names first, so fingers that Magic wrote source
    first add without a sign."""
    if not probes:
        raise SimulationError(f"nothing to add into {name}")
    return [f"let {name} = {probes[0]}"] + [f"let {name} = {name} + {probe}" for probe in probes[1:]]


def code_lines(coarse, fine):
    if not (0 <= coarse < 2 ** COARSE_BITS and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"code {coarse}/{fine} out of range")
    coarse_bits = ["vdd" if coarse >> k & 1 else "vss" for k in range(COARSE_BITS)]
    fine_units = ["vdd" if k < fine else "vss" for k in range(FINE_UNITS)]
    return coarse_bits, fine_units


def oscillator_lines(corner, coarse, fine, fine_controls=None):
    """Supply, bias, coil and core at one code, started with the tank pushed apart.

    fine_controls names the nets that drive the fine bank in place of the
    fine code's fixed levels."""
    coarse_bits, fine_units = code_lines(coarse, fine)
    if fine_controls is not None:
        if len(fine_controls) != FINE_UNITS:
            raise ValueError(f"need {FINE_UNITS} fine control nets, not {len(fine_controls)}")
        fine_units = list(fine_controls)
    return [f"vsupply vdd 0 {corner.vdd}",
            "vground vss 0 0",
            "xbias vdd vdd vss ibias ibias_buf bias",
            "xcoil tp tn vdd vss coil",
            f"xcore tp tn vdd vss ibias vdd {' '.join(coarse_bits)} {' '.join(fine_units)} dco_core",
            f".ic v(tp)={corner.vdd + 0.15:.3f} v(tn)={corner.vdd - 0.15:.3f}"]


def serializer_lines():
    """The real output buffer into the serializer's clock inputs and the divider."""
    return ["xbuffer tp tn ibias_buf vdd vss ck_ser ck_div cml2cmos",
            "xserial0 ck_ser vss vss vdd vdd serial0 sky130_fd_sc_hd__clkinv_4",
            "xserial1 ck_ser vss vss vdd vdd serial1 sky130_fd_sc_hd__clkinv_4",
            "cwire ck_ser vss 30f",
            "xdivider ck_div vss q0 q1 q2 q3 q4 vdd vss divider",
            ".nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0"]


def buffer_lines():
    """The output buffer as its tank load and its share of the bias block.

    The real buffer and divider on the tank left some mismatch samples at
    ff_cold with no operating point, whatever stepping ngspice tried, so these
    decks take the buffer's input as 30 fF a side. dco_range drives the real
    buffer, and the loop deck too."""
    return ["cbufferp tp vss 30f",
            "cbuffern tn vss 30f",
            "xbufferdiode ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"]


def transient_deck(corner, coarse, fine, data_file, netlist_text, temperature=None, stop=STOP):
    # The last .temp card wins, so this one overrides the header's
    heat = [] if temperature is None else [f".temp {temperature:g}"]
    oscillator = oscillator_lines(corner, coarse, fine)
    circuit = [f"* DCO at coarse {coarse} fine {fine}, {corner.name}",
               corner.includes("circuits/dco_core.spice"),
               *heat,
               ".options method=trap",
               *oscillator[:-1],
               *buffer_lines(),
               oscillator[-1]]

    text = "\n".join([netlist_text, DCO_CORE.read_text(), *circuit])
    tail = tail_probes(text)
    nodes = [tail_node(text)] + [node for _, node in switch_nodes(text)]
    saved = " ".join(["v(tp)", "v(tn)", *tail] + [f"v({node})" for node in nodes])
    written = " ".join(["v(tp)", "v(tn)", "tail_current"] + [f"v({node})" for node in nodes])
    control = [".control",
               "set num_threads=1",
               f"save {saved}",
               f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
               *summed("tail_current", tail),
               f"wrdata {data_file} {written}",
               "rusage all",
               ".endc", ".end", ""]
    return "\n".join(circuit + control)


def oscillator_frequency(corner, coarse, fine, temperature=None, stop=STOP, start=SETTLE):
    """Frequency of the DCO at a thermometer fine code, over the run from start on."""
    heat = "" if temperature is None else f"_{temperature:g}c"
    name = f"dco_{coarse}_{fine}{heat}"
    data = corner.folder / f"{name}.txt"
    deck = transient_deck(corner, coarse, fine, data, corner.netlist.read_text(), temperature, stop)
    run(deck, corner.folder, name)
    time_axis, wave = read_table(data, ["tp", "tn", "tail_current", "tail"] + [column for column, _ in switch_paths()])
    difference = wave["tp"] - wave["tn"]
    settled = time_axis >= start
    if np.max(np.abs(difference[settled])) < 0.1:
        raise MeasurementError(f"coarse {coarse} fine {fine}: no oscillation")
    return frequency(time_axis, difference, 0.0, start=start)


# Bank capacitance by pattern

def pattern_names():
    coarse = ["coarse_off"] + [f"coarse_bit{k}" for k in range(COARSE_BITS)]
    thermometer = [f"fine_code{n}" for n in range(FINE_UNITS + 1)]
    lone = [f"fine_unit{j}" for j in range(FINE_UNITS)]
    return coarse, thermometer, lone


def bank_deck(corner):
    """Small-signal capacitance per side of one coarse and one fine bank instance, pattern by pattern.

    Each bank is a single instance whose control lines are altered between
    AC runs, so that a mismatch sample keeps its own draw throughout."""
    vdd = corner.vdd
    coarse_lines = " ".join(f"c{k}" for k in range(COARSE_BITS))
    fine_lines = " ".join(f"f{j}" for j in range(FINE_UNITS))
    lines = [f"* bank capacitance by pattern, {corner.name}", corner.includes(),
             f"vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vcp tcp vss dc {vdd} ac 0.5", f"vcn tcn vss dc {vdd} ac 0.5 180",
             f"vfp tfp vss dc {vdd} ac 0.5", f"vfn tfn vss dc {vdd} ac 0.5 180"]
    lines += [f"vc{k} c{k} vss dc 0" for k in range(COARSE_BITS)]
    lines += [f"vf{j} f{j} vss dc 0" for j in range(FINE_UNITS)]
    lines += [f"xcoarse tcp tcn vss {coarse_lines} coarse_bank", f"xfine tfp tfn vss {fine_lines} fine_bank"]

    def measure(name, side, on, kind):
        source = "vc" if kind == "coarse" else "vf"
        count = COARSE_BITS if kind == "coarse" else FINE_UNITS
        steps = [f"alter @{source}{k}[dc] = {vdd if k in on else 0}" for k in range(count)]
        return steps + [f"ac lin 1 {TARGET} {TARGET}",
                        f"let c_{name} = imag(i(v{side}n) - i(v{side}p)) / (2 * pi * {TARGET})",
                        f"print c_{name} >> {BANK_VALUES}"]

    coarse, thermometer, lone = pattern_names()
    control = [".control", "set num_threads=1", "set numdgt=12"]
    control += measure(coarse[0], "c", set(), "coarse")
    for k in range(COARSE_BITS):
        control += measure(coarse[k + 1], "c", {k}, "coarse")
    for n in range(FINE_UNITS + 1):
        control += measure(thermometer[n], "f", set(range(n)), "fine")
    for j in range(FINE_UNITS):
        control += measure(lone[j], "f", {j}, "fine")
    return "\n".join(lines + control + [".endc", ".end", ""])



def bank_capacitance(corner):
    """Run the bank deck; coarse off and bit steps, and fine thermometer and lone-unit values (farads)."""
    output = corner.folder / BANK_VALUES
    output.unlink(missing_ok=True)
    run(bank_deck(corner), corner.folder, "bank_patterns")
    if not output.exists():
        raise MeasurementError(f"{output}: no values written")
    found = values(output.read_text())
    coarse, thermometer, lone = pattern_names()
    try:
        read = {name: found[f"c_{name}"] for name in coarse + thermometer + lone}
    except KeyError as missing:
        raise MeasurementError(f"capacitance {missing} not printed") from None
    off = read["coarse_off"]
    bits = np.array([read[name] - off for name in coarse[1:]])
    return off, bits, np.array([read[name] for name in thermometer]), np.array([read[name] for name in lone])


def fine_bank_values(thermometer, lone):
    """Count curve steps and each unit's own deviation from one bank instance.

    A lone unit's step less the median of them all is its deviation. The
    thermometer curve of the same instance holds the deviations of the units
    it turned on, which we take back out."""
    thermometer = np.asarray(thermometer, dtype=float)
    lone = np.asarray(lone, dtype=float)
    if thermometer.shape != (FINE_UNITS + 1,) or lone.shape != (FINE_UNITS,):
        raise MeasurementError(f"need {FINE_UNITS + 1} thermometer and {FINE_UNITS} lone values")
    if not (np.all(np.isfinite(thermometer)) and np.all(np.isfinite(lone))):
        raise MeasurementError("bank capacitance holds NaN or infinity")
    steps = lone - thermometer[0]
    deviation = steps - np.median(steps)
    curve = thermometer - thermometer[0] - np.concatenate(([0.0], np.cumsum(deviation)))
    fine = np.diff(curve)
    if np.any(fine <= 0) or np.any(steps <= 0):
        raise MeasurementError("a fine step is not positive")
    return fine, deviation


def fit_corner_tank(corner, target=TARGET, middle=7.5):
    """Tank of this corner from the bank deck and DCO transients, refitted around the band in use.

    Returns the tank, the band's coarse code and every transient's frequency."""
    off, bits, thermometer, lone = bank_capacitance(corner)
    fine, deviation = fine_bank_values(thermometer, lone)
    measured = {}

    def fitted():
        keys = list(measured)
        codes = np.array([code for code, _ in keys])
        coarse = ((codes[:, None] >> np.arange(COARSE_BITS)) & 1) @ bits
        capacitance = off + coarse + thermometer[[unit for _, unit in keys]] - thermometer[0]
        inductance, fixed = fit_tank(capacitance, [measured[key] for key in keys])
        tank = TankParameters(inductance, fixed + off, tuple(bits), tuple(fine), tuple(deviation))
        return tank, choose_band(tank, target, middle)[0]

    for key in ((0, 4), (511, 11), (256, 4), (256, 11)):
        measured[key] = oscillator_frequency(corner, *key)
    tank, band = fitted()
    for unit in (4, 11):
        if (band, unit) not in measured:
            measured[(band, unit)] = oscillator_frequency(corner, band, unit)
    tank, band = fitted()
    return tank, band, measured
