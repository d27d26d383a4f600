#!/usr/bin/env python3
"""Tuning range, band overlap and fine step of the LC DCO at one corner."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from txpll.measure import MeasurementError, frequency
from txpll.spice import KIT_CELLS, Corner, SimulationError, instance_nodes, kit_mosfets, read_table, run, values
from txpll.stress import (JUNCTION_PAIRS, MOSFET_TERMINALS, STRESS_PAIRS, largest_voltage, oriented, terminal_sets,
                          touching)
from txpll.dco import CORE, DCO_CORE, code_lines, oscillator_lines, serializer_lines, summed, switch_nodes, tail_node, tail_probes, tank_nodes
from txpll.tank import coarse_capacitance, fit_tank, tank_frequency

COARSE_BITS = 9
FINE_UNITS = 16
FINE_LOW = 4
FINE_HIGH = 11
BAND_LOW = 3.12e9
BAND_HIGH = 3.28e9
TARGET = 3.2e9
SETTLE = 5e-9
STOP = 9e-9
MAX_STEP = 6e-12
CODE_MARGIN = 3
CODES_A_DECK = 16
BUFFER_INPUTS = ("xbuffer.xinp", "xbuffer.xinn")

# pair sides, tail, and both sides of every coarse bit and fine unit
CORE_TANK_DEVICES = 3 + 2 * (COARSE_BITS + FINE_UNITS)

# Which figures come from where: f_high_ghz, f_low_ghz, tail_ma, swing_v, the
# device voltages and the run-time figures are read straight from transients.
# overlap_mhz, fine_step_mhz, fine_mhz_per_unit, coarse_lsb_mhz and the preset
# code come from the tank model, which takes the small-signal capacitance of
# every coarse bit and fine code and fits the inductance and fixed capacitance
# to the transients.


# Figures from the frequency table

def _checked_table(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError("frequency table must be coarse codes by fine codes, two or more of each")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("frequency table holds a non-positive or non-finite value")
    if np.any(np.diff(table, axis=1) >= 0):
        raise ValueError("frequency must fall as the fine code rises")
    return table


def touches(table, low, high, fine_low, fine_high):
    """Coarse codes whose band from fine_high up to fine_low meets [low, high]."""
    return (table[:, fine_high] <= high) & (table[:, fine_low] >= low)


def band_overlap(table, low, high, fine_low=FINE_LOW, fine_high=FINE_HIGH):
    """Least overlap of adjacent coarse bands that meet [low, high].

    A higher coarse code gives a lower band, so code k+1 at fine_low must reach
    above code k at fine_high."""
    table = _checked_table(table)
    meets = touches(table, low, high, fine_low, fine_high)
    pairs = np.nonzero(meets[:-1] | meets[1:])[0]
    if pairs.size == 0:
        raise ValueError("no coarse band meets the range")
    return float(np.min(table[pairs + 1, fine_low] - table[pairs, fine_high]))


def largest_fine_step(table, low, high):
    """Largest one-unit fine step with either end inside [low, high]."""
    table = _checked_table(table)
    steps = table[:, :-1] - table[:, 1:]
    inside = ((table[:, :-1] >= low) & (table[:, :-1] <= high)) | ((table[:, 1:] >= low) & (table[:, 1:] <= high))
    if not np.any(inside):
        raise ValueError("no fine step lies in the range")
    return float(np.max(steps[inside]))


def preset_code(table, target, fine_codes=(7, 8)):
    """Coarse code whose frequency at one of fine_codes is nearest the target."""
    table = _checked_table(table)
    error = np.min(np.abs(table[:, list(fine_codes)] - target), axis=1)
    return int(np.argmin(error))


def codes_near_range(table, low, high, margin=CODE_MARGIN, fine_low=FINE_LOW, fine_high=FINE_HIGH):
    """Coarse codes whose band meets [low, high], widened by margin codes each way."""
    table = _checked_table(table)
    meets = np.flatnonzero(touches(table, low, high, fine_low, fine_high))
    if meets.size == 0:
        raise ValueError("no coarse band meets the range")
    first = max(int(meets[0]) - margin, 0)
    last = min(int(meets[-1]) + margin, table.shape[0] - 1)
    return list(range(first, last + 1))


def with_measured_codes(superposed, measured):
    """Coarse capacitance of every code, the measured codes replacing the sum of single bits."""
    coarse = np.array(superposed, dtype=float)
    for code, value in measured.items():
        if not np.isfinite(value):
            raise MeasurementError(f"coarse code {code}: capacitance not finite")
        coarse[code] = value
    return coarse


def coarse_step(table, low, high, fine):
    """Mean step between adjacent coarse codes with both ends in [low, high]."""
    table = _checked_table(table)
    column = table[:, fine]
    inside = (column >= low) & (column <= high)
    pairs = inside[:-1] & inside[1:]
    if not np.any(pairs):
        raise ValueError("no pair of coarse codes lies in the range")
    return float(np.mean((column[:-1] - column[1:])[pairs]))


# Device stress

def device_terminals(text):
    """Saved node of each terminal of every MOSFET with a terminal on the tank, by instance path.

    The core's are found by their nets (the tank, the pair's tail and the bank
    switch nodes), so that a drawn core gives the same devices as the
    schematic, finger by finger. The buffer's input pair is named."""
    drains = tank_nodes(text) | {node for _, node in switch_nodes(text)}
    core = touching({path: nodes for path, (_, nodes) in kit_mosfets(text, CORE).items()}, drains | {tail_node(text)})
    terminals = oriented(core, drains)
    found = len(terminal_sets(terminals))
    if found != CORE_TANK_DEVICES:
        raise SimulationError(f"{found} tank devices in {CORE} by their nets, the schematic has {CORE_TANK_DEVICES}")
    for path in BUFFER_INPUTS:
        nodes = instance_nodes(text, path)
        if len(nodes) != len(MOSFET_TERMINALS):
            raise SimulationError(f"{path} has {len(nodes)} nodes, not a MOSFET")
        terminals[path] = dict(zip(MOSFET_TERMINALS, nodes))
    return terminals


def terminal_waves(terminals, wave):
    """Device terminals as waveforms; ground is a level."""
    return {path: {terminal: 0.0 if node == "0" else wave[node] for terminal, node in nodes.items()}
            for path, nodes in terminals.items()}


# Decks

def capacitance_deck(corner, coarse_codes=None):
    """Small-signal capacitance per side at the tank's bias.

    With no codes given, the deck holds every coarse bit alone and every fine
    code. Given coarse codes, it holds just those codes of the coarse bank."""
    lines = [f"* DCO bank capacitance, {corner.name}", corner.includes("circuits/dco_core.spice"),
             f"vsupply vdd 0 {corner.vdd}", "vground vss 0 0"]
    probes = []

    def bank(name, kind, code):
        lines.append(f"vp_{name} tp_{name} vss dc {corner.vdd} ac 0.5")
        lines.append(f"vn_{name} tn_{name} vss dc {corner.vdd} ac 0.5 180")
        coarse_bits, fine_units = code_lines(code if kind == "coarse" else 0, code if kind == "fine" else 0)
        controls = coarse_bits if kind == "coarse" else fine_units
        lines.append(f"x_{name} tp_{name} tn_{name} vss {' '.join(controls)} {kind}_bank")
        probes.append(name)

    if coarse_codes is not None:
        for code in coarse_codes:
            bank(f"coarse_code{code}", "coarse", code)
    else:
        bank("coarse_off", "coarse", 0)
        for k in range(COARSE_BITS):
            bank(f"coarse_bit{k}", "coarse", 1 << k)
        for j in range(FINE_UNITS + 1):
            bank(f"fine_code{j}", "fine", j)

    lines += [".control", "set num_threads=1", f"ac lin 1 {TARGET} {TARGET}"]
    for name in probes:
        lines.append(f"let c_{name} = imag(i(vn_{name}) - i(vp_{name})) / (2 * pi * {TARGET})")
        lines.append(f"print c_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def transient_deck(corner, coarse, fine, data_file, netlist_text):
    """Deck of one oscillator run, with the saved columns and each tank device's terminals."""
    # The divider's dynamic TSPC nodes have no DC path, hence the teraohm shunt
    oscillator = oscillator_lines(corner, coarse, fine)
    circuit = [f"* DCO at coarse {coarse} fine {fine}, {corner.name}",
               corner.includes("circuits/dco_core.spice"),
               f".include {KIT_CELLS}",
               ".options method=trap rshunt=1e12",
               *oscillator[:-1],
               *serializer_lines(),
               oscillator[-1]]

    text = "\n".join([netlist_text, DCO_CORE.read_text(), *circuit])
    terminals = device_terminals(text)
    tail = tail_probes(text)
    nodes = sorted({node for device in terminals.values() for node in device.values()} - {"0", "tp", "tn"})
    columns = ["tp", "tn", "tail_current"] + nodes
    saved = " ".join(["v(tp)", "v(tn)", *tail] + [f"v({node})" for node in nodes])
    written = " ".join(["v(tp)", "v(tn)", "tail_current"] + [f"v({node})" for node in nodes])

    control = [".control",
               "set num_threads=1",
               f"save {saved}",
               f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}",
               *summed("tail_current", tail),
               f"wrdata {data_file} {written}",
               "rusage all",
               ".endc", ".end", ""]
    return "\n".join(circuit + control), columns, terminals


def count_devices(deck_text, netlist_text):
    """Device instances the simulator sees, with kit devices and cells counted once each."""
    text = "\n".join([netlist_text, DCO_CORE.read_text(), deck_text])
    bodies, top, current, control = {}, [], None, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()
        if word[0].lower() in (".control", ".endc"):
            control = word[0].lower() == ".control"
        elif control:
            continue
        elif word[0].lower() == ".subckt":
            current = word[1].lower()
            bodies[current] = []
        elif word[0].lower() == ".ends":
            current = None
        elif word[0][0].lower() in "xrcl":
            (top if current is None else bodies[current]).append(word)

    def expand(instances):
        total = 0
        for word in instances:
            if word[0][0].lower() != "x":
                total += 1
                continue
            master = next(w.lower() for w in reversed(word[1:]) if "=" not in w)
            total += expand(bodies[master]) if master in bodies else 1
        return total

    return expand(top)


def run_time(log_text):
    """Accepted time points and transient seconds from ngspice's resource report."""
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    seconds = re.search(r"Transient analysis time\s*=\s*([-+0-9.eE]+)", log_text)
    if not points or not seconds or float(seconds.group(1)) <= 0:
        raise MeasurementError("ngspice printed no transient run time")
    return int(points.group(1)), float(seconds.group(1))


# Run

def oscillation(corner, coarse, fine, netlist_text):
    name = f"dco_{coarse}_{fine}"
    data = corner.folder / f"{name}.txt"
    deck, columns, terminals = transient_deck(corner, coarse, fine, data, netlist_text)
    log = run(deck, corner.folder, name)
    points, seconds = run_time(log)
    time_axis, wave = read_table(data, columns)

    difference = wave["tp"] - wave["tn"]
    settled = time_axis >= SETTLE
    middle = SETTLE + (STOP - SETTLE) / 2
    early = np.max(np.abs(difference[settled & (time_axis < middle)]))
    late = np.max(np.abs(difference[time_axis >= middle]))
    if late < 0.9 * early:
        raise MeasurementError(f"coarse {coarse} fine {fine}: oscillation decays from {early:.3f} V to {late:.3f} V")

    # Device voltages are read after SETTLE. The .ic start drives tens of
    # milliamperes through the coil, and the first nanoseconds swing far past
    # the steady state (3.4 V differential at tt).
    devices = terminal_waves(terminals, {node: samples[settled] for node, samples in wave.items()})
    return {
        "frequency": frequency(time_axis, difference, 0.0, start=SETTLE),
        "swing": late,
        "tail": float(np.mean(wave["tail_current"][settled])),
        "stress": largest_voltage(devices, STRESS_PAIRS),
        "junction": largest_voltage(devices, JUNCTION_PAIRS),
        "by_pair": {pair: largest_voltage(devices, (pair,))[0] for pair in STRESS_PAIRS},
        "points": points,
        "seconds": seconds,
        "deck": deck,
        "terminals": terminals,
    }


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text()

    deck, probes = capacitance_deck(corner)
    found = values(run(deck, corner.folder, "bank_capacitance"))
    try:
        capacitance = {name: found[f"c_{name}"] for name in probes}
    except KeyError as missing:
        raise MeasurementError(f"capacitance {missing} not printed") from None
    bit_steps = [capacitance[f"coarse_bit{k}"] - capacitance["coarse_off"] for k in range(COARSE_BITS)]
    coarse = coarse_capacitance(capacitance["coarse_off"], bit_steps)
    fine = np.array([capacitance[f"fine_code{j}"] for j in range(FINE_UNITS + 1)])
    fine = fine - fine[0]

    def bank(code, unit):
        return coarse[code] + fine[unit]

    # ends of the range
    top = oscillation(corner, 0, FINE_LOW, netlist_text)
    bottom = oscillation(corner, 2 ** COARSE_BITS - 1, FINE_HIGH, netlist_text)
    middle_low = oscillation(corner, 256, FINE_LOW, netlist_text)
    middle_high = oscillation(corner, 256, FINE_HIGH, netlist_text)
    runs = {(0, FINE_LOW): top, (511, FINE_HIGH): bottom, (256, FINE_LOW): middle_low, (256, FINE_HIGH): middle_high}

    def table_from(runs):
        keys = list(runs)
        inductance, fixed = fit_tank([bank(*key) for key in keys], [runs[key]["frequency"] for key in keys])
        return tank_frequency(inductance, fixed, coarse[:, None] + fine[None, :]), inductance, fixed

    # preset band, then refit with it
    table, _, _ = table_from(runs)
    preset = preset_code(table, TARGET)
    for unit in (FINE_LOW, FINE_HIGH):
        if (preset, unit) not in runs:
            runs[(preset, unit)] = oscillation(corner, preset, unit, netlist_text)
    table, inductance, fixed = table_from(runs)

    # The drawn bits couple to one another, so a code's capacitance is not
    # the sum of its bits alone. Every code near the range, and every code
    # that ran, is measured whole, and the fit is made again with them.
    try:
        band_codes = codes_near_range(table, BAND_LOW, BAND_HIGH)
    except ValueError as error:
        print(f"dco_range: only the codes that ran are measured whole: {error}", file=sys.stderr)
        band_codes = []
    codes = sorted((set(band_codes) | {key[0] for key in runs}) - {0})
    measured = {}
    for start in range(0, len(codes), CODES_A_DECK):
        batch = codes[start:start + CODES_A_DECK]
        found = values(run(capacitance_deck(corner, batch)[0], corner.folder, f"code_capacitance_{batch[0]}"))
        try:
            measured.update({code: found[f"c_coarse_code{code}"] for code in batch})
        except KeyError as missing:
            raise MeasurementError(f"capacitance {missing} not printed") from None
    superposition_error = max(abs(measured[code] - coarse[code]) for code in codes)
    coarse = with_measured_codes(coarse, measured)
    table, inductance, fixed = table_from(runs)
    preset = preset_code(table, TARGET)
    residual = max(abs(table[key] - result["frequency"]) for key, result in runs.items())
    first_code = 0
    try:
        near = codes_near_range(table, BAND_LOW, BAND_HIGH, margin=1)
    except ValueError:
        pass
    else:
        if not set(near) <= set(codes) | {0}:
            raise MeasurementError(f"coarse codes {sorted(set(near) - set(codes) - {0})} meet the range "
                                   "but were not measured")
        first_code = near[0]
        table = table[first_code:near[-1] + 1]

    nearest = min((key[0] for key in runs), key=lambda code: abs(code - preset))
    preset_runs = [result for key, result in runs.items() if key[0] == nearest]
    figures = {
        "f_low_ghz": bottom["frequency"] / 1e9,
        "f_high_ghz": top["frequency"] / 1e9,
        "preset_code": preset,
        "preset_ghz": table[preset - first_code, 8] / 1e9,
        "fine_mhz_per_unit": (table[preset - first_code, 0] - table[preset - first_code, FINE_UNITS]) / FINE_UNITS / 1e6,
        "tail_ma": min(result["tail"] for result in preset_runs) * 1e3,
        "swing_v": min(result["swing"] for result in preset_runs),
        "device_stress_v": max(result["stress"][0] for result in runs.values()),
        "drain_junction_v": max(result["junction"][0] for result in runs.values()),
        **{f"stress_{first}{second}_v": max(result["by_pair"][(first, second)] for result in runs.values())
           for first, second in STRESS_PAIRS},
        "fit_error_mhz": residual / 1e6,
        "superposition_error_ff": superposition_error * 1e15,
        "inductance_nh": inductance * 1e9,
        "fixed_ff": fixed * 1e15,
        "steps_per_second": top["points"] / top["seconds"],
        "devices": count_devices(top["deck"], netlist_text),
    }

    # A bank that misses the range still prints its ends, and the figures that
    # need bands inside the range are left out, so that their rows fail as
    # unmeasured while range_low and range_high show the miss.
    in_range = {
        "overlap_mhz": lambda: band_overlap(table, BAND_LOW, BAND_HIGH) / 1e6,
        "fine_step_mhz": lambda: largest_fine_step(table, BAND_LOW, BAND_HIGH) / 1e6,
        "coarse_lsb_mhz": lambda: coarse_step(table, BAND_LOW, BAND_HIGH, 8) / 1e6,
    }
    for name, figure in in_range.items():
        try:
            figures[name] = figure()
        except ValueError as error:
            print(f"dco_range: {name} not measured: {error}", file=sys.stderr)

    core = {path: nodes for path, nodes in top["terminals"].items() if path.startswith(f"{CORE}.")}
    print(f"dco_range: {len(terminal_sets(core))} tank devices in {CORE} by their nets, as {len(core)} instances, "
          f"and the buffer's input pair", file=sys.stderr)
    for kind in ("stress", "junction"):
        key = max(runs, key=lambda key: runs[key][kind][0])
        value, device, pair = runs[key][kind]
        print(f"dco_range: {kind} {value:.3f} V, {pair} of {device} at coarse {key[0]} fine {key[1]}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
