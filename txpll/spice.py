"""Running ngspice from command benches."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    coil_q: float
    seed: str

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(
            name=os.environ.get("SIGNOFF_CORNER", "tt"),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
            coil_q=float(os.environ.get("SIGNOFF_COIL_Q", "11")),
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )

    def includes(self, *extra):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / name}" for name in extra]

        # Bank stand-ins go in a file of their own, because the benches that
        # count devices read the deck's text with the last definition winning,
        # and the schematic's wrapper and the stand-ins would then place each other.
        # The file is replaced whole and only when it changes, since a deck of
        # another thread or process may be reading it.
        parts = drawn_parts(self.netlist.read_text(), self.vdd) if self.netlist.exists() else ""
        if parts:
            path = self.folder / DRAWN_PARTS
            if not path.exists() or path.read_text() != parts + "\n":
                self.folder.mkdir(parents=True, exist_ok=True)
                handle, staged = tempfile.mkstemp(dir=self.folder, prefix="drawn_parts.")
                with os.fdopen(handle, "w") as stream:
                    stream.write(parts + "\n")
                os.replace(staged, path)
            lines.append(f".include {path}")
        return "\n".join(lines)


ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"no such (vector|node)", re.I),
    re.compile(r"measure .* failed", re.I),
    re.compile(r"meas.*: failed", re.I),
)


def run(deck_text, folder, name, timeout_steps_note=None, allow_failed_measures=()):
    """Write a deck, run ngspice in batch mode and return its log text.

    Any error line, a non-zero exit or a failed measurement raises, so that no
    figure is printed from a broken run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = []
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            if not any(allowed in line for allowed in allow_failed_measures):
                bad.append(line.strip())
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return text


VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def values(log_text):
    """Lines 'name = number' of an ngspice log, as a dict of floats."""
    found = {}
    for line in log_text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_table(path, columns):
    """Read a wrdata file with the given column names.

    wrdata writes a time column before every vector; all of them must agree."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no data written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


# Netlist reading

def _statements(text):
    """Lower-case statements of a netlist, with continuations joined and comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def _nodes_and_master(word):
    """Nodes and master of a subcircuit instance, parameters left out."""
    positional = [token for token in word[1:] if "=" not in token]
    if len(positional) < 2:
        raise SimulationError(f"instance {word[0]} has no nodes")
    return positional[:-1], positional[-1]


# Nodes of the other elements, which are not subcircuit instances
ELEMENT_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
                 "e": 4, "g": 4, "m": 4, "q": 3, "j": 3}
KIT_MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def subcircuits(text):
    """Ports, instance statements and nets of every .subckt, and of the top level under ''.

    ngspice keeps the first definition of a name and skips the rest, so a
    drawn dco_core ahead of the schematic's wrapper is the one read here too."""
    bodies = {"": ([], [], set())}
    current = ""
    for statement in _statements(text):
        word = statement.split()
        if word[0] == ".subckt":
            current = word[1] if word[1] not in bodies else None
            if current is None:
                continue
            bodies[current] = ([token for token in word[2:] if "=" not in token], [], set())
        elif word[0] == ".ends":
            current = ""
        elif current is None:
            continue
        elif word[0][0] == "x":
            bodies[current][1].append(word)
            bodies[current][2].update(_nodes_and_master(word)[0])
        elif word[0][0] in ELEMENT_NODES:
            bodies[current][2].update(word[1:1 + ELEMENT_NODES[word[0][0]]])
    return bodies


def _instance(body, name, path):
    found = [word for word in body[1] if word[0] == name]
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} instances named {name}")
    return found[0]


def _enter(bodies, word, mapping, prefix, path):
    """Port map, prefix and body of the subcircuit that an instance places."""
    local, master = _nodes_and_master(word)
    nodes = [node if node == "0" else mapping.get(node, prefix + node) for node in local]
    if master not in bodies:
        raise SimulationError(f"{path}: no subcircuit {master}")
    ports = bodies[master][0]
    if len(ports) != len(nodes):
        raise SimulationError(f"{path}: {word[0]} gives {len(nodes)} nodes to {len(ports)} ports of {master}")
    return dict(zip(ports, nodes)), prefix + word[0] + ".", bodies[master]


def instance_nodes(text, path):
    """Nodes of the instance at a dotted path, named as ngspice saves them.

    Ports map to the nodes of the level above and inner nodes take the path
    of their subcircuit, so xcore.xpair.xpp gives tp, tn, xcore.xpair.tail,
    vss for a pair whose tail is an inner node."""
    bodies = subcircuits(text)
    names = path.lower().split(".")
    mapping, prefix, body = {}, "", bodies[""]
    for name in names[:-1]:
        mapping, prefix, body = _enter(bodies, _instance(body, name, path), mapping, prefix, path)
    local, _ = _nodes_and_master(_instance(body, names[-1], path))
    return [node if node == "0" else mapping.get(node, prefix + node) for node in local]


def net_node(text, path):
    """Node of the net at a dotted path, in a schematic cell or in an extracted one.

    An extracted cell is flat and spells a net inside one of its instances
    with underscores, so where the path names an instance that the cell does
    not hold, the rest of the path is taken as one net (xbit3.ap as xbit3_ap)."""
    bodies = subcircuits(text)
    names = path.lower().split(".")
    mapping, prefix, body = {}, "", bodies[""]
    depth = 0
    while depth < len(names) - 1 and any(word[0] == names[depth] for word in body[1]):
        mapping, prefix, body = _enter(bodies, _instance(body, names[depth], path), mapping, prefix, path)
        depth += 1

    net = "_".join(names[depth:])
    if net == "0":
        return net
    if net in body[0]:
        return mapping.get(net, prefix + net)
    if net in body[2]:
        return prefix + net
    place = prefix.rstrip(".") or "the top level"
    raise SimulationError(f"{path}: neither {'.'.join(names[depth:])} nor {net} is a net of {place}")


def kit_mosfets(text, root):
    """Every kit MOSFET below the instance at a dotted path, as its path, model and {d, g, s, b} nodes."""
    bodies = subcircuits(text)
    mapping, prefix, body = {}, "", bodies[""]
    for name in root.lower().split("."):
        mapping, prefix, body = _enter(bodies, _instance(body, name, root), mapping, prefix, root)
    found = {}

    def expand(mapping, prefix, body):
        for word in body[1]:
            local, master = _nodes_and_master(word)
            if KIT_MOSFET.match(master):
                if len(local) != 4:
                    raise SimulationError(f"{prefix}{word[0]}: {len(local)} nodes, not a MOSFET")
                nodes = [node if node == "0" else mapping.get(node, prefix + node) for node in local]
                found[prefix + word[0]] = (master, dict(zip("dgsb", nodes)))
            elif master in bodies:
                expand(*_enter(bodies, word, mapping, prefix, root))

    expand(mapping, prefix, body)
    return found


# Bank subcircuits from a drawn core

PART_CONTROLS = {"coarse_bank": "c", "fine_bank": "f"}
DRAWN_PARTS = "drawn_parts.spice"


def carries_core(netlist_text):
    """True when the cells' netlist holds the drawn core itself."""
    return re.search(r"^\s*\.subckt\s+dco_core\s", netlist_text, re.I | re.M) is not None


def drawn_parts(netlist_text, vdd):
    """Stand-ins for the banks of a drawn core, for decks that place a bank alone.

    A flat extraction holds no coarse_bank or fine_bank, so each stand-in is
    the whole drawn core with the pair disabled and the other bank's lines
    low. The pair's and the other bank's capacitance then adds a constant to
    every pattern, which the tank fit takes into its fixed capacitance."""
    if not carries_core(netlist_text):
        return ""
    bodies = subcircuits(netlist_text)
    ports = bodies["dco_core"][0]
    lines = []
    for part, control in PART_CONTROLS.items():
        if part in bodies:
            continue
        own = [port for port in ports if re.fullmatch(control + r"\d+", port)]
        kept = {"tp", "tn", "vss", *own}
        nodes = ["supply" if port == "vdd" else port if port in kept else "vss" for port in ports]
        lines += [f".subckt {part} tp tn vss {' '.join(own)}",
                  f"vsupply supply vss {vdd}",
                  f"xcore {' '.join(nodes)} dco_core",
                  f".ends {part}"]
    return "\n".join(lines)
