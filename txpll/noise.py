"""Random noise sources of the PLL, estimated from simulated sensitivities and device noise."""

import concurrent.futures
import importlib.util
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import dco as dco_decks
from txpll import detector as detector_decks
from txpll import divider as divider_decks
from txpll.measure import MeasurementError, crossings, phase_errors
from txpll.spice import KIT_CELLS, ROOT, SimulationError, kit_mosfets, read_table, run, values
from txpll.stress import channel_key

TARGET = 3.2e9
PRESET_FINE = 8
OFFSET = 1e6
REFERENCE = 100e6
CRYSTAL_FLOOR_DBC = -150.0

# kicked transient
KICKS = 32
KICK_SPACING = 3e-9
KICK_WIDTH = 10e-12
KICK_CHARGE = 20e-15
WARMUP = 8e-9
STEPS_PER_CYCLE = 200
SEED = 20261
SETTLING_GRID = np.geomspace(0.1e-9, 5e-9, 40)

# tail
PUSH = 30e-6
PUSH_STOP = 20e-9
PUSH_WINDOW = 8e-9

# frozen cycle
PHASES = 32
HARMONICS = 5
FLICKER_FREQUENCY = 1e3
VALUES = "values.txt"

# edges
EDGE_STEP = 2e-12
NOISE_SWEEP = "dec 10 1e6 1e12"
LONGEST_STAGE = 1e-9
GAIN_SKEW = 1e-12


@dataclass(frozen=True)
class NoiseSources:
    dco_dbc_at_1mhz: float
    dco_flicker_corner_hz: float
    reference_jitter_s: float
    divider_jitter_s: float
    pd_jitter_s: float
    buffer_jitter_s: float


def _finite(array, name, ndim=1):
    array = np.asarray(array, dtype=float)
    if array.ndim != ndim or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty {ndim}-D array")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def _spectrum(frequency, density, name):
    frequency = _finite(frequency, f"{name} frequency")
    density = _finite(density, f"{name} density")
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError(f"{name}: frequency and density must match, two points or more")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: frequency must be positive and rising")
    if np.any(density < 0):
        raise MeasurementError(f"{name}: negative noise density")
    return frequency, density


# Impulse sensitivity

def charge_swing(capacitance, differential_peak):
    """Charge swing of one tank node, whose own peak is half the differential peak."""
    if not (capacitance > 0 and differential_peak > 0):
        raise MeasurementError("capacitance and swing must be positive")
    return capacitance * differential_peak / 2


def kick_starts(count, first, period, cycles, seed, width):
    """Kick starts whose centres fall `cycles` periods apart after `first`, a
    rising zero crossing, at stratified phases of the cycle in a seeded order."""
    generator = np.random.default_rng(seed)
    phases = (generator.permutation(count) + generator.uniform(0.0, 1.0, count)) / count
    return first + (cycles * np.arange(count) + phases) * period - width / 2


def triangle_pulses(starts, width, peak):
    """PWL points of one triangular current pulse at each start."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + width / 2, peak), (start + width, 0.0)]
    return " ".join(f"{time:.9e} {value:.6e}" for time, value in points)


def phase_difference(reference, kicked):
    """Phase of the kicked run less that of the reference at each zero crossing.

    Both are (time, differential voltage). A lead of the kicked run is positive."""
    (time, signal), (kicked_time, kicked_signal) = reference, kicked
    rises = crossings(time, signal, 0.0, "rise")
    if rises.size < 4:
        raise MeasurementError("fewer than four cycles in the reference run")
    period = np.median(np.diff(rises))
    moments, shifts = [], []
    for edge in ("rise", "fall"):
        own = crossings(time, signal, 0.0, edge)
        own = own[(own > time[0] + period) & (own < min(time[-1], kicked_time[-1]) - period)]
        other = crossings(kicked_time, kicked_signal, 0.0, edge)
        error = phase_errors(own, other, period / 4)
        moments.append(own)
        shifts.append(-2 * np.pi * error / period)
    moments = np.concatenate(moments)
    order = np.argsort(moments)
    return moments[order], np.concatenate(shifts)[order], period


def lasting_shifts(moments, shifts, kicks, width, settling=SETTLING_GRID):
    """Lasting phase shift of each kick, and the settling time constant.

    After kick k the phase moves by A_k + B_k exp(-(t - t_k)/tau), since the
    amplitude disturbance decays into phase through the tank's nonlinearity.
    A_k and B_k come from a linear fit, tau from a scan over the grid."""
    moments = _finite(moments, "moments")
    shifts = _finite(shifts, "shifts")
    kicks = _finite(kicks, "kicks")
    if moments.shape != shifts.shape:
        raise MeasurementError("moments and shifts differ in length")
    if np.any(np.diff(kicks) <= 2 * width):
        raise MeasurementError("kicks must be in time order and apart")
    clear = np.all(np.abs(moments[:, None] - kicks[None, :]) > width, axis=1)
    moments, shifts = moments[clear], shifts[clear]
    since = moments[:, None] - kicks[None, :]
    after = since > 0
    counts = after.sum(axis=0) - np.concatenate((after.sum(axis=0)[1:], [0]))
    if np.any(counts < 4):
        raise MeasurementError("a kick has fewer than four crossings before the next one")
    best = None
    for tau in settling:
        tail = np.where(after, np.exp(-np.where(after, since, 0.0) / tau), 0.0)
        basis = np.hstack((after.astype(float), tail))
        solution, _, rank, _ = np.linalg.lstsq(basis, shifts, rcond=None)
        residual = float(np.sum((basis @ solution - shifts) ** 2))
        if rank == basis.shape[1] and (best is None or residual < best[0]):
            best = (residual, solution[:kicks.size], tau)
    if best is None:
        raise MeasurementError("the kick fit is singular at every settling time")
    return best[1], best[2]


def impulse_sensitivity(reference, kicked, starts, width, charge, swing):
    """Phase of each kick from the reference's rising zero crossing, and the ISF there.

    The ISF is the lasting phase shift per injected charge, times the node's
    charge swing."""
    if charge == 0 or swing <= 0:
        raise MeasurementError("kick charge must be non-zero and swing positive")
    time, signal = reference
    rises = crossings(time, signal, 0.0, "rise")
    centres = np.asarray(starts, dtype=float) + width / 2
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise MeasurementError("a kick lies outside the reference run's cycles")
    theta = 2 * np.pi * (centres - rises[index]) / (rises[index + 1] - rises[index])
    moments, shifts, _ = phase_difference(reference, kicked)
    lasting, tau = lasting_shifts(moments, shifts, centres, width)
    return theta, lasting * swing / charge, tau


def fourier_fit(theta, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a least-squares Fourier series."""
    theta = _finite(theta, "theta")
    values = _finite(values, "values")
    if theta.shape != values.shape or theta.size <= 2 * harmonics + 1:
        raise MeasurementError(f"need more than {2 * harmonics + 1} matching points")
    coefficients, *_ = np.linalg.lstsq(_fourier_basis(theta, harmonics), values, rcond=None)
    return coefficients


def fourier_value(coefficients, theta):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_basis(np.atleast_1d(np.asarray(theta, dtype=float)), harmonics) @ coefficients


def _fourier_basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    return np.column_stack(columns)


# Phase noise

def phase_noise_dbc(weighted_density, offset, swing):
    """Single-sideband phase noise in the 1/f^2 region, in dBc/Hz.

    weighted_density holds, at evenly spaced phases of the cycle, the white
    current density reaching the tank (A^2/Hz, one-sided) with the ISF of that
    phase applied, so its mean over the cycle is Gamma_rms^2 times the noise."""
    density = _finite(weighted_density, "weighted density")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if not (offset > 0 and swing > 0):
        raise MeasurementError("offset and charge swing must be positive")
    mean = float(np.mean(density))
    if mean <= 0:
        raise MeasurementError("no noise reaches the tank")
    return 10 * np.log10(mean / (2 * swing ** 2 * (2 * np.pi * offset) ** 2))


def flicker_corner(amplitudes, weighted_density):
    """1/f^3 corner in Hz from signed flicker amplitudes, devices by phases.

    An amplitude is the square root of density times frequency for one
    device's flicker at the tank, ISF applied, signed by its transfer. Only its
    mean over the cycle is upconverted."""
    amplitudes = _finite(amplitudes, "amplitudes", ndim=2)
    density = _finite(weighted_density, "weighted density")
    if amplitudes.shape[1] != density.size:
        raise MeasurementError("amplitudes and densities differ in phases")
    white = float(np.mean(density))
    if white <= 0:
        raise MeasurementError("no white noise reaches the tank")
    return float(np.sum(np.mean(amplitudes, axis=1) ** 2) / white)


# Edge jitter

def edge_jitter(frequency, density, slew, transition=None):
    """rms time error of an edge from the noise voltage density at its crossing.

    Without a transition time the density is integrated over the whole sweep.
    A node that a rail holds until its edge starts collects noise only during
    the edge, so with one the density is high-passed at 1/(4 pi T). That gives
    a purely capacitive node exactly its noise charge over T, and a node with
    a wider bandwidth of its own its whole variance."""
    frequency, density = _spectrum(frequency, density, "edge")
    if not (np.isfinite(slew) and slew != 0):
        raise MeasurementError("slew must be finite and non-zero")
    grid = np.geomspace(frequency[0], frequency[-1], 4000)
    values = np.interp(np.log(grid), np.log(frequency), density)
    if transition is not None:
        if not transition > 0:
            raise MeasurementError("transition time must be positive")
        corner = 1 / (4 * np.pi * transition)
        values = values * grid ** 2 / (grid ** 2 + corner ** 2)
    return float(np.sqrt(np.trapezoid(values, grid)) / abs(slew))


def crystal_jitter(floor_dbc, frequency):
    """rms jitter of each edge of a clock whose phase noise is a white floor,
    sampled once a cycle, so the floor spans the Nyquist band."""
    if not frequency > 0:
        raise MeasurementError("frequency must be positive")
    return float(np.sqrt(10 ** (floor_dbc / 10) * frequency) / (2 * np.pi * frequency))


def worse_edge(rising, falling):
    for value in (rising, falling):
        if not (np.isfinite(value) and value >= 0):
            raise MeasurementError("edge jitter must be finite and not negative")
    return max(rising, falling)


def combined(*parts):
    parts = _finite(parts, "jitter parts")
    if np.any(parts < 0):
        raise MeasurementError("negative jitter")
    return float(np.sqrt(np.sum(parts ** 2)))


@dataclass(frozen=True)
class Step:
    """One switching node on an edge's path, or a differential pair of nodes."""
    node: str
    edge: str
    negative: str = None


@dataclass(frozen=True)
class Crossing:
    step: Step
    moment: float
    slew: float
    level: float
    half_swing: float

    @property
    def transition(self):
        return self.half_swing / abs(self.slew)


def trace_edge(time, waves, steps, before=None, longest=LONGEST_STAGE):
    """Crossings along an edge's path, found backwards from the last step.

    The last step takes its last crossing before `before`, and every earlier
    step the crossing nearest the next step's, at the middle of its own swing.
    Nearest rather than earlier, because a node coupled by a capacitor can
    cross a hair after the node that drives it. No stage may be further apart
    than longest."""
    time = _finite(time, "time")
    limit = time[-1] if before is None else before
    found = []
    for position, step in enumerate(reversed(steps)):
        if step.node not in waves or (step.negative and step.negative not in waves):
            raise MeasurementError(f"no waveform for {step.node}")
        signal = np.asarray(waves[step.node], dtype=float)
        if step.negative:
            signal = signal - np.asarray(waves[step.negative], dtype=float)
        level = (signal.max() + signal.min()) / 2
        moments = crossings(time, signal, level, step.edge)
        if position == 0:
            moments = moments[moments <= limit]
        if moments.size == 0:
            raise MeasurementError(f"{step.node}: no {step.edge} crossing before {limit:.4g} s")
        moment = moments[-1] if position == 0 else moments[np.argmin(np.abs(moments - limit))]
        if position and abs(limit - moment) > longest:
            raise MeasurementError(f"{step.node}: {(limit - moment) * 1e12:.0f} ps before the next stage")
        index = min(max(int(np.searchsorted(time, moment)), 1), time.size - 1)
        slew = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
        found.append(Crossing(step, moment, slew, level, (signal.max() - signal.min()) / 2))
        limit = moment
    return found[::-1]


# Netlists and files

def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def coil_half_inductance(netlist_text):
    match = re.search(r"half_inductance\s*=\s*(\S+)", netlist_text)
    if not match:
        raise MeasurementError("the coil's half_inductance is not in the netlist")
    return spice_number(match.group(1))


def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def flicker_devices(text):
    """The pair's transistors, with a channel terminal on the tank, and every
    other one of the core and the bias, whose flicker reaches the tank through
    the tail.

    They are found by their nets in the deck's text with its cells, so an
    extracted core's transistors count finger by finger, named by their number
    in the flat cell (m.xcore.x13.msky130_fd_pr__nfet_01v8)."""
    tank = dco_decks.tank_nodes(text)
    devices = [(f"m.{path}.m{model}", nodes) for root in ("xbias", dco_decks.CORE)
               for path, (model, nodes) in kit_mosfets(text, root).items()]
    pair = [(name, nodes) for name, nodes in devices if {nodes["d"], nodes["s"]} & tank]
    behind = [(name, nodes) for name, nodes in devices if (name, nodes) not in pair]
    if not pair or not behind:
        raise MeasurementError("no pair or tail transistors found for the flicker")
    return pair, behind


def parallel_groups(devices):
    """One device for each set of gate and channel nets, and the set of every device.

    The fingers of one drawn device share their transfer, so tf runs once a
    set. A finger written source first gets the opposite sign at every phase,
    which the cycle mean's square does not see."""
    first, side_of = {}, []
    for name, nodes in devices:
        side_of.append(first.setdefault(channel_key(nodes), len(first)))
    chosen = {}
    for (name, nodes), index in zip(devices, side_of):
        chosen.setdefault(index, (name, nodes))
    return [chosen[index] for index in range(len(first))], side_of


def split_control(deck_text):
    """Circuit part of a deck, without its control block and .end."""
    lines = deck_text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [n for n, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError("deck must hold exactly one .control block")
    kept = lines[:starts[0]] + lines[ends[0] + 1:]
    return "\n".join(line for line in kept if line.strip().lower() != ".end")


def driven_nodes(circuit_text):
    """Nodes tied to a top-level voltage source, and ground."""
    fixed, depth = {"0"}, 0
    for line in _statements(circuit_text):
        words = line.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("v") and len(words) >= 3:
            fixed.update(words[1:3])
    return fixed


def read_raw(path):
    """Real vectors of an ngspice binary raw file, as (time, {name: values})."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no raw file written")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise SimulationError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in text if line.startswith("Flags:")).split(":")[1].split()
        start = text.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: raw header is incomplete") from None
    if "complex" in flags:
        raise SimulationError(f"{path}: complex data where real was expected")
    names = []
    for line in text[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise SimulationError(f"{path}: garbled variable line {line!r}")
        names.append((words[1].lower(), words[2].lower()))
    if len(names) != count or len(body) < 8 * count * points or points < 2:
        raise SimulationError(f"{path}: {points} points of {count} variables not all present")
    data = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if names[0][1] != "time":
        raise SimulationError(f"{path}: first variable is not time")
    waves = {}
    for index, (name, kind) in enumerate(names[1:], start=1):
        if kind == "voltage" and "#" not in name:
            waves[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, index]
    return data[:, 0].copy(), waves


def bench_module(name):
    """A bench script, imported for its deck text."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _parallel(jobs):
    """Run at most two simulations at once; every job's error is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# DCO

def preset_band(corner, beside=()):
    """Coarse code whose frequency at fine code 8 lies nearest 3.2 GHz, by the dco_range tank fit.

    The jobs beside run two at a time with the first runs, and their results
    come back after the code."""
    dco_range = bench_module("dco_range")
    folder = corner.folder / "preset"
    folder.mkdir(parents=True, exist_ok=True)
    local = _moved(corner, folder)
    netlist_text = corner.netlist.read_text()
    deck, probes = dco_range.capacitance_deck(local)
    top = 2 ** dco_range.COARSE_BITS - 1

    def frequency(coarse_code, fine_code):
        return dco_range.oscillation(local, coarse_code, fine_code, netlist_text)["frequency"]

    ends = [(0, dco_range.FINE_LOW), (top, dco_range.FINE_HIGH), (256, dco_range.FINE_LOW), (256, dco_range.FINE_HIGH)]
    jobs = [lambda: values(run(deck, folder, "bank_capacitance"))]
    jobs += [lambda point=point: frequency(*point) for point in ends]
    found, *results = _parallel(jobs + list(beside))
    measured = dict(zip(ends, results[:len(ends)]))
    try:
        capacitance = {name: found[f"c_{name}"] for name in probes}
    except KeyError as missing:
        raise MeasurementError(f"capacitance {missing} not printed") from None
    steps = [capacitance[f"coarse_bit{k}"] - capacitance["coarse_off"] for k in range(dco_range.COARSE_BITS)]
    coarse = dco_range.coarse_capacitance(capacitance["coarse_off"], steps)
    fine = np.array([capacitance[f"fine_code{j}"] for j in range(dco_range.FINE_UNITS + 1)])
    fine -= fine[0]

    def nearest(measured):
        inductance, fixed = dco_range.fit_tank([coarse[c] + fine[f] for c, f in measured], list(measured.values()))
        table = dco_range.tank_frequency(inductance, fixed, coarse[:, None] + fine[None, :])
        return dco_range.preset_code(table, TARGET, fine_codes=(PRESET_FINE,))

    first = nearest(measured)
    measured[(first, PRESET_FINE)] = frequency(first, PRESET_FINE)
    return nearest(measured), results[len(ends):]


def _moved(corner, folder):
    return type(corner)(**{**corner.__dict__, "folder": Path(folder)})


def start_offset(coil_q, differential_peak=0.75):
    """Tank nodes at the operating point this far apart put about the running
    peak current through the coil's series loss, so the swing starts near its
    final value."""
    return differential_peak / (2 * coil_q)


def dco_circuit(corner, coarse):
    loop = bench_module("loop")
    text = f"""{corner.includes("circuits/dco_core.spice")}
.include {KIT_CELLS}
{loop.supplies(corner.vdd)}
{loop.tank()}
{loop.static_codes(coarse, PRESET_FINE)}"""
    return text


def with_cells(corner, circuit):
    """A deck's circuit behind the cells it includes, so that the core's nets
    and devices can be found in one text whichever core the corner holds."""
    return "\n".join([corner.netlist.read_text(), dco_decks.DCO_CORE.read_text(), circuit])


def dco_transient(corner, coarse, name, stop, steps_per_cycle, kicks=(), peak=0.0, push=0.0):
    """Free-running DCO with optional charge kicks into tp and a DC current drawn from the tail node."""
    step = 1 / TARGET / steps_per_cycle
    offset = start_offset(corner.coil_q)
    circuit = dco_circuit(corner, coarse)
    tail = dco_decks.tail_node(with_cells(corner, circuit))
    extra = []
    if len(kicks):
        extra.append(f"ikick 0 tp pwl({triangle_pulses(kicks, KICK_WIDTH, peak)})")
    if push:
        extra.append(f"ipush {tail} 0 dc {push:.6g}")
    deck = f"""* DCO at coarse {coarse} fine {PRESET_FINE}, {corner.name}
{circuit}
{chr(10).join(extra)}
.ic v(tp)={corner.vdd + offset:.4f} v(tn)={corner.vdd - offset:.4f}
.options method=trap
.control
set num_threads=1
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.dat v(tp) v(tn) v({tail})
.endc
.end
"""
    run(deck, corner.folder, name)
    time, wave = read_table(corner.folder / f"{name}.dat", ["tp", "tn", "tail"])
    return time, wave


def running_frequency(time, wave, start):
    rises = crossings(time, wave["tp"] - wave["tn"], 0.0, "rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasurementError("the DCO has fewer than three cycles after start-up")
    return (rises.size - 1) / (rises[-1] - rises[0]), rises


def pushed_frequency(corner, coarse, side):
    """Frequency with PUSH / 2 more (high) or less (low) drawn from the tail node."""
    push = PUSH / 2 if side == "high" else -PUSH / 2
    time, wave = dco_transient(corner, coarse, f"dco_push_{side}", PUSH_STOP, 100, push=push)
    return running_frequency(time, wave, PUSH_STOP - PUSH_WINDOW)[0]


def pushing(low, high):
    """Frequency change per ampere drawn from the tail node. This is the cycle
    mean of the tail node's ISF, which sets how much tail-current flicker
    reaches the phase."""
    return (high - low) / PUSH


def frozen_cycle(corner, coarse, reference, isf, pair):
    """White current at the tank, and the pair's own flicker, at PHASES points of one cycle.

    The tank nodes are held at their values from the unkicked run and the
    rest of the circuit finds its operating point. The current into each held
    node, weighted by that node's ISF at the phase, is the noise output. The
    sign of each pair device's flicker there is the sign of its DC transfer,
    which tf gives."""
    sides, side_of = parallel_groups(pair)
    time, wave = reference
    _, rises = running_frequency(time, wave, 0.0)
    start, stop = rises[-3], rises[-2]
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    moments = start + phases / (2 * np.pi) * (stop - start)
    held_p = np.interp(moments, time, wave["tp"])
    held_n = np.interp(moments, time, wave["tn"])
    weight_p = fourier_value(isf, phases)
    weight_n = fourier_value(isf, phases + np.pi)
    frequency = 1 / (stop - start)

    circuit = dco_circuit(corner, coarse)
    lines = [f"* DCO frozen cycle, {corner.name}", circuit,
             "vholdp tp 0 dc 0", "vholdn tn 0 dc 0",
             "hweightp weighted_p 0 vholdp 1", "hweightn weighted weighted_p vholdn 1",
             "vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k noisy=0"]
    lines += [f"itest{j} {nodes['d']} {nodes['s']} dc 0" for j, (_, nodes) in enumerate(sides)]
    lines += [".control", "set num_threads=1", "set sqrnoise"]
    for m in range(PHASES):
        lines += [f"alter vholdp dc={held_p[m]:.6f}", f"alter vholdn dc={held_n[m]:.6f}",
                  f"alter hweightp gain={weight_p[m]:.6e}", f"alter hweightn gain={weight_n[m]:.6e}",
                  "destroy all", "op",
                  f"noise v(weighted) vnoise_input lin 1 {frequency:.6e} {frequency:.6e}",
                  f"let white_{m} = onoise_spectrum", f"print white_{m} >> {VALUES}", "destroy all",
                  f"noise v(weighted) vnoise_input lin 1 {FLICKER_FREQUENCY:g} {FLICKER_FREQUENCY:g} 1"]
        lines += [f"print onoise.{device}.1overf >> {VALUES}" for device, _ in pair]
        for j, _ in enumerate(sides):
            lines += ["destroy all", f"tf v(weighted) itest{j}", f"let transfer_{m}_{j} = transfer_function",
                      f"print transfer_{m}_{j} >> {VALUES}"]
    lines += [".endc", ".end", ""]
    text = _run_with_values("\n".join(lines), corner.folder, "dco_frozen")
    found = values(text)
    try:
        white = np.array([found[f"white_{m}"] for m in range(PHASES)])
        transfer = np.array([[found[f"transfer_{m}_{side_of[j]}"] for m in range(PHASES)] for j in range(len(pair))])
    except KeyError as missing:
        raise MeasurementError(f"frozen cycle: {missing} not printed") from None
    flicker = np.array([printed_series(text, f"onoise.{device}.1overf", PHASES) for device, _ in pair])
    return white, np.sign(transfer) * np.sqrt(flicker * FLICKER_FREQUENCY)


def _run_with_values(deck_text, folder, name):
    """Run a deck whose control block prints its results to VALUES, and return that file's text.

    Printing to the log is not used, because ngspice's notes on stderr can
    land in the middle of a printed line there."""
    values_file = Path(folder) / VALUES
    values_file.unlink(missing_ok=True)
    run(deck_text, folder, name)
    if not values_file.exists():
        raise SimulationError(f"{name}: no values written")
    return values_file.read_text()


def printed_series(text, name, count):
    """Every value printed under one name, in order; exactly count of them."""
    pattern = re.compile(rf"^\s*{re.escape(name.lower())}\s*=\s*([-+0-9.eE]+)\s*$")
    found = [float(match.group(1)) for line in text.lower().splitlines() if (match := pattern.match(line))]
    if len(found) != count:
        raise MeasurementError(f"{name}: {len(found)} values printed, {count} expected")
    return np.array(found)


def tail_flicker(corner, coarse, reference, devices):
    """Flicker current density at 1 kHz through the tail, from every device behind it.

    The tank and tail nodes are held at their cycle means, so each device's
    flicker that reaches the tail flows into the tail's holding source."""
    time, wave = reference
    late = time > time[-1] - 2e-9
    circuit = dco_circuit(corner, coarse)
    tail = dco_decks.tail_node(with_cells(corner, circuit))
    lines = [f"* DCO tail flicker, {corner.name}", circuit,
             f"vholdp tp 0 dc {np.mean(wave['tp'][late]):.6f}", f"vholdn tn 0 dc {np.mean(wave['tn'][late]):.6f}",
             f"vholdt {tail} 0 dc {np.mean(wave['tail'][late]):.6f}", "hsense tail_current 0 vholdt 1",
             "vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k noisy=0",
             ".control", "set num_threads=1", "set sqrnoise", "op",
             f"noise v(tail_current) vnoise_input lin 1 {FLICKER_FREQUENCY:g} {FLICKER_FREQUENCY:g} 1"]
    lines += [f"let tail_flicker_{j} = onoise.{device}.1overf\nprint tail_flicker_{j} >> {VALUES}"
              for j, (device, _) in enumerate(devices)]
    lines += [".endc", ".end", ""]
    found = values(_run_with_values("\n".join(lines), corner.folder, "dco_tail"))
    try:
        return float(sum(found[f"tail_flicker_{j}"] for j in range(len(devices))))
    except KeyError as missing:
        raise MeasurementError(f"tail flicker: {missing} not printed") from None


def dco_noise(corner, coarse, beside=()):
    """Free-running DCO phase noise at OFFSET and its 1/f^3 corner, with details.

    The jobs beside run with the frozen cycle, and their results come last."""
    # A short run at the same step gives the period, so that the kicks land
    # on the phases planned for them a hundred nanoseconds later.
    # The drawn core is slow, so each push run goes beside a single run
    (time, wave), low = _parallel([lambda: dco_transient(corner, coarse, "dco_start", WARMUP, STEPS_PER_CYCLE),
                                   lambda: pushed_frequency(corner, coarse, "low")])
    frequency, rises = running_frequency(time, wave, WARMUP / 2)
    period = 1 / frequency
    cycles = int(round(KICK_SPACING / period))
    starts = kick_starts(KICKS, rises[-1] + period, period, cycles, SEED, KICK_WIDTH)
    stop = starts[-1] + cycles * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    reference, kicked = _parallel([
        lambda: dco_transient(corner, coarse, "dco_reference", stop, STEPS_PER_CYCLE, starts, 0.0),
        lambda: dco_transient(corner, coarse, "dco_kicked", stop, STEPS_PER_CYCLE, starts, peak)])
    return dco_analysis(corner, coarse, starts, reference, kicked, low, beside)


def dco_analysis(corner, coarse, starts, reference, kicked, low, beside):
    time, wave = reference
    late = time > time[-1] - 5e-9
    difference = wave["tp"] - wave["tn"]
    differential_peak = float(np.max(difference[late]) - np.min(difference[late])) / 2
    frequency, _ = running_frequency(time, wave, time[-1] / 2)
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * coil_half_inductance(corner.netlist.read_text()))
    swing = charge_swing(capacitance, differential_peak)

    kicked_time, kicked_wave = kicked
    theta, gamma, tau = impulse_sensitivity((time, difference), (kicked_time, kicked_wave["tp"] - kicked_wave["tn"]),
                                            starts, KICK_WIDTH, KICK_CHARGE, swing)
    isf = fourier_fit(theta, gamma, HARMONICS)
    residual = float(np.sqrt(np.mean((fourier_value(isf, theta) - gamma) ** 2)))

    # The pair's flicker enters the tank directly and is weighted by the ISF
    # at each phase. Everything else reaches the tank through the tail current.
    pair, behind = flicker_devices(with_cells(corner, dco_circuit(corner, coarse)))

    def flicker():
        return frozen_cycle(corner, coarse, reference, isf, pair), tail_flicker(corner, coarse, reference, behind)

    def others():
        high = pushed_frequency(corner, coarse, "high")
        return [high] + [job(differential_peak) for job in beside]

    ((white, pair_flicker), tail_density), (high, *companions) = _parallel([flicker, others])
    sensitivity = pushing(low, high)
    tail_amplitude = 2 * np.pi * sensitivity * swing * np.sqrt(tail_density * FLICKER_FREQUENCY)
    amplitudes = np.vstack((pair_flicker, np.full((1, PHASES), tail_amplitude)))

    dbc = phase_noise_dbc(white, OFFSET, swing)
    corner_hz = flicker_corner(amplitudes, white)
    details = {
        "dco_frequency_ghz": frequency / 1e9,
        "dco_swing_v": differential_peak,
        "isf_rms": float(np.sqrt(isf[0] ** 2 + np.sum(isf[1:] ** 2) / 2)),
        "isf_fit_error": residual,
        "isf_settling_ns": tau * 1e9,
        "tank_charge_pc": swing * 1e12,
        "pushing_mhz_per_ma": sensitivity / 1e9,
        "tail_flicker_na_1khz": np.sqrt(tail_density) * 1e9,
        "pair_flicker_corner_khz": flicker_corner(pair_flicker, white) / 1e3,
    }
    return dbc, corner_hz, details, companions


# Edges

@dataclass(frozen=True)
class Probe:
    """A frozen moment: the current sensed as a weighted sum of held nodes'
    currents, and the small-signal drive applied to held nodes for its gain."""
    moment: float
    sense: tuple
    drive: tuple


def edge_transient(corner, name, circuit, stop, keep_from, uic=False):
    """A bench's circuit run with every node saved from keep_from on."""
    folder = corner.folder / name
    control = [".control", "set num_threads=1", "set filetype=binary", "option method=trap",
               f"tran {EDGE_STEP:.4g} {stop:.6g} {keep_from:.6g} {EDGE_STEP:.4g}{' uic' if uic else ''}",
               f"write {name}.raw", ".endc", ".end", ""]
    run(circuit + "\n" + "\n".join(control), folder, name)
    return read_raw(folder / f"{name}.raw")


def frozen_probes(corner, name, circuit, time, waves, probes):
    """Noise current density and small-signal gain of each probe, with every
    node held at its value of that moment."""
    folder = corner.folder / name
    fixed = driven_nodes(circuit)
    held = sorted(node for node in waves if node not in fixed)
    number = {node: index for index, node in enumerate(held)}
    for probe in probes:
        for node, _ in probe.sense + probe.drive:
            if node not in number:
                raise MeasurementError(f"{name}: {node} is not a held node")
    body = circuit.split("\n", 1)[1]
    lines = [f"* {name} frozen", body]
    lines += [f"vhold{index} {node} 0 dc 0 ac 0" for node, index in number.items()]
    lines += ["vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k noisy=0"]
    for k, probe in enumerate(probes):
        previous = "0"
        for position, (node, weight) in enumerate(probe.sense):
            output = f"sense{k}" if position == len(probe.sense) - 1 else f"sense{k}_{position}"
            lines.append(f"hsense{k}_{position} {output} {previous} vhold{number[node]} {weight:.6g}")
            previous = output
    lines += [".control", "set num_threads=1", "set sqrnoise"]
    for k, probe in enumerate(probes):
        lines += [f"alter vhold{index} dc={np.interp(probe.moment, time, waves[node]):.6f}"
                  for node, index in number.items()]
        # A swept noise run leaves its totals as the current plot and numbers
        # its plots on from earlier runs, so the plots are cleared first.
        lines += ["op", "destroy all", f"noise v(sense{k}) vnoise_input {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata noise{k}.txt onoise_spectrum"]
        lines += [f"alter vhold{number[node]} acmag={value:.6g}" for node, value in probe.drive]
        lines += [f"ac {NOISE_SWEEP}", f"let gain_real = real(v(sense{k}))", f"let gain_imag = imag(v(sense{k}))",
                  f"wrdata gain{k}.txt gain_real gain_imag"]
        lines += [f"alter vhold{number[node]} acmag=0" for node, _ in probe.drive]
    lines += [".endc", ".end", ""]
    run("\n".join(lines), folder, f"{name}_frozen")
    results = []
    for k in range(len(probes)):
        frequency, noise = read_table(folder / f"noise{k}.txt", ["density"])
        gain_frequency, gain = read_table(folder / f"gain{k}.txt", ["real", "imag"])
        if not np.allclose(frequency, gain_frequency, rtol=1e-9):
            raise MeasurementError(f"{name}: noise and gain sweeps differ")
        results.append((frequency, noise["density"], gain["real"] + 1j * gain["imag"]))
    return results


def path_jitter(corner, name, circuit, time, waves, path):
    """rms jitter of one edge, each stage on its path taken at its own crossing."""
    probes = []
    for crossing in path:
        step = crossing.step
        if step.negative:
            probes.append(Probe(crossing.moment, ((step.node, 1.0), (step.negative, -1.0)),
                                ((step.node, 0.5), (step.negative, -0.5))))
        else:
            probes.append(Probe(crossing.moment, ((step.node, 1.0),), ((step.node, 1.0),)))
    parts = []
    for crossing, (frequency, current, admittance) in zip(path, frozen_probes(corner, name, circuit, time,
                                                                             waves, probes)):
        if np.any(np.abs(admittance) == 0):
            raise MeasurementError(f"{name}: {crossing.step.node} has no admittance")
        voltage = current / np.abs(admittance) ** 2
        parts.append(edge_jitter(frequency, voltage, crossing.slew, crossing.transition))
    return combined(*parts), parts


def divider_jitter(corner):
    divider = divider_decks
    period = 1 / TARGET
    stop = 80 * period
    deck, _ = divider.deck(corner, TARGET, stop)
    circuit = split_control(deck)
    time, waves = edge_transient(corner, "divider_noise", circuit, stop, stop - 12e-9, uic=True)
    steps = []
    for stage in range(5):
        steps += [Step(f"xdivider.y{stage}", "fall"), Step(f"q{stage}" if stage < 4 else "xdivider.q4_int", "rise")]
    steps += [Step("xdivider.q4_b", "fall"), Step("q4", "rise")]
    rises = crossings(time, waves["q4"], corner.vdd / 2, "rise")
    if rises.size < 1:
        raise MeasurementError("divider: no ckv32 rising edge in the saved window")
    path = trace_edge(time, waves, steps, before=rises[-1] + EDGE_STEP)
    return path_jitter(corner, "divider_noise", circuit, time, waves, path)[0]


def buffer_jitter(corner, amplitude):
    buffer = bench_module("buffer")
    stop = (buffer.SETTLE_NS + buffer.WINDOW_NS) * 1e-9
    deck = buffer.deck(corner, amplitude, TARGET, "unused.dat")
    circuit = split_control(deck)
    time, waves = edge_transient(corner, "buffer_noise", circuit, stop, stop - 2e-9)
    jitter = {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        steps = [Step("xbuffer.m1p", edge, "xbuffer.m1n"), Step("xbuffer.outp", edge, "xbuffer.outn"),
                 Step("xbuffer.a0", other), Step("xbuffer.a1", edge), Step("xbuffer.a2", other),
                 Step("ck_ser", edge)]
        path = trace_edge(time, waves, steps)
        jitter[edge] = path_jitter(corner, f"buffer_noise_{edge}", circuit, time, waves, path)[0]
    return worse_edge(jitter["rise"], jitter["fall"])


def reference_jitter(corner):
    loop = bench_module("loop")
    first_edge = 1e-9
    stop = 3e-9
    circuit = f"""* reference path into its loads
{corner.includes()}
.include {KIT_CELLS}
{loop.supplies(corner.vdd)}
{loop.reference(corner.vdd, first_edge)}
xdetector ref 0 early vdda 0 bbpd
xsnapshot ref 0 0 0 0 0 0 0 snapshot_restart s0 s1 s2 s3 s4 vdda 0 snapshot
"""
    time, waves = edge_transient(corner, "reference_noise", circuit, stop, 0.0)
    path = trace_edge(time, waves, [Step("ref_n", "fall"), Step("ref", "rise")])
    inverters, _ = path_jitter(corner, "reference_noise", circuit, time, waves, path)
    return combined(crystal_jitter(CRYSTAL_FLOOR_DBC, REFERENCE), inverters)


def pd_jitter(corner):
    """Decision noise of the phase detector, referred to REF time.

    The sense nodes collect noise from the clock edge until they reach
    mid-rail, where the latch takes over. The circuit is frozen where ref_true
    and ref_bar cross, the balance point of the input pair. The gain from REF
    time to the sense difference comes from two runs with REF moved by
    GAIN_SKEW either way. The REF splitter's own edge jitter is added,
    weighted by the slews of ref_true and ref_bar."""
    bbpd = detector_decks
    stop = bbpd.FIRST_EDGE + 0.6e-9
    runs = []
    for skew, name in ((0.0, "pd_noise"), (GAIN_SKEW, "pd_noise_early"), (-GAIN_SKEW, "pd_noise_late")):
        circuit = split_control(bbpd.deck(corner, [skew * 1e12], "unused"))
        runs.append((circuit, *edge_transient(corner, name, circuit, stop, 0.0)))
    (circuit, time, waves), early, late = runs

    level = corner.vdd / 2
    clock = crossings(time, waves["ckv32"], level, "rise")
    if clock.size != 1:
        raise MeasurementError(f"pd: {clock.size} ckv32 edges where one was expected")
    sense = (waves["xpd.sense_ref"] + waves["xpd.sense_bar"]) / 2
    decisions = crossings(time, sense, level, "fall")
    decisions = decisions[decisions > clock[0]]
    balances = crossings(time, waves["xpd.ref_true"] - waves["xpd.ref_bar"], 0.0, "rise")
    balances = balances[balances > clock[0]]
    if decisions.size == 0 or balances.size == 0:
        raise MeasurementError("pd: no decision or no input crossing after the clock edge")
    decision, balance = decisions[0], balances[0]

    def difference(run):
        _, run_time, run_waves = run
        return np.interp(decision, run_time, run_waves["xpd.sense_ref"] - run_waves["xpd.sense_bar"])

    gain = (difference(early) - difference(late)) / (2 * GAIN_SKEW)
    probe = Probe(balance, (("xpd.sense_ref", 1.0), ("xpd.sense_bar", -1.0)),
                  (("xpd.sense_ref", 0.5), ("xpd.sense_bar", -0.5)))
    ((frequency, current, admittance),) = frozen_probes(corner, "pd_noise", circuit, time, waves, [probe])
    sampler = edge_jitter(frequency, current / np.abs(admittance) ** 2, gain, decision - clock[0])

    true_path = trace_edge(time, waves, [Step("xpd.ref_inv", "fall"), Step("xpd.ref_true", "rise")])
    bar_path = trace_edge(time, waves, [Step("xpd.ref_bar", "fall")])
    true_jitter, _ = path_jitter(corner, "pd_noise_true", circuit, time, waves, true_path)
    bar_jitter, _ = path_jitter(corner, "pd_noise_bar", circuit, time, waves, bar_path)
    weight_true, weight_bar = abs(true_path[-1].slew), abs(bar_path[-1].slew)
    splitter = combined(weight_true * true_jitter, weight_bar * bar_jitter) / (weight_true + weight_bar)
    return combined(sampler, splitter)


def measure_with_details(corner):
    corner.folder.mkdir(parents=True, exist_ok=True)

    # The edge decks hold no DCO core, so they fill the second process
    # beside the DCO's single runs. The buffer's waits for the DCO's swing.
    coarse, (reference, divider, pd) = preset_band(corner, [
        lambda: reference_jitter(corner), lambda: divider_jitter(corner), lambda: pd_jitter(corner)])
    dbc, corner_hz, details, (buffer,) = dco_noise(corner, coarse, [
        lambda differential_peak: buffer_jitter(corner, differential_peak / 2)])
    if corner_hz <= 0:
        print("noise: no flicker reaches the DCO's phase, so no 1/f^3 corner is found", file=sys.stderr)
        corner_hz = 0.0
    details["preset_code"] = coarse
    sources = NoiseSources(dco_dbc_at_1mhz=dbc, dco_flicker_corner_hz=corner_hz, reference_jitter_s=reference,
                           divider_jitter_s=divider, pd_jitter_s=pd, buffer_jitter_s=buffer)
    return sources, details


def measure(corner):
    """Run the noise simulations in corner.folder and return the sources."""
    return measure_with_details(corner)[0]
