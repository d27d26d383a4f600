import importlib.util
import subprocess
from pathlib import Path

import pytest

from txpll import dco, spice
from txpll.spice import SimulationError, kit_mosfets, net_node, read_table
from txpll.stress import terminal_sets, touching

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

spec = importlib.util.spec_from_file_location("dco_range", ROOT / "benches/dco_range.py")
dco_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_range)


# A two-bit core, as drawn in the schematic and as Magic writes it back

SCHEMATIC = f"""
.subckt pair tp tn vss ibias
xdiode ibias ibias vss vss {NFET} w=8 l=1
xtail tail ibias vss vss {NFET} w=8 l=1 m=2
xpp tp tn tail vss {NFET} w=4 l=0.15 nf=2
xpn tn tp tail vss {NFET} w=4 l=0.15 nf=2
ctail tail vss 10f
.ends pair
.subckt cell tp tn vss c
xcapp tp ap {MIM} w=1.42 l=1.42
xcapn tn an {MIM} w=1.42 l=1.42
xswp ap c vss vss {NFET} w=2 l=0.15
xswn an c vss vss {NFET} w=2 l=0.15
.ends cell
.subckt bank tp tn vss c0 c1
xbit0 tp tn vss c0 cell
xbit1 tp tn vss c1 cell
.ends bank
"""

EXTRACTED = f"""
* pair, extracted by Magic
.subckt pair tp tn vss ibias
X0 tail ibias vss vss {NFET} w=8 l=1
X1 vss ibias tail vss {NFET} w=8 l=1
X2 tail tn tp vss {NFET} w=2 l=0.15
X3 tp tn tail vss {NFET} w=2 l=0.15
X4 tn tp tail vss {NFET} w=2 l=0.15
X5 tail tp tn vss {NFET} w=2 l=0.15
X6 ibias ibias vss vss {NFET} w=8 l=1
X7 vss vss vss vss {NFET} w=8 l=1
C0 tail vss 1.2f
.ends pair
* bank, extracted by Magic
.subckt bank tp tn vss c0 c1
X0 tp xbit0_ap {MIM} w=1.42 l=1.42
X1 tn xbit0_an {MIM} w=1.42 l=1.42
X2 vss c0 xbit0_ap vss {NFET} w=2 l=0.15
X3 xbit0_an c0 vss vss {NFET} w=2 l=0.15
X4 tp xbit1_ap {MIM} w=1.42 l=1.42
X5 tn xbit1_an {MIM} w=1.42 l=1.42
X6 xbit1_ap c1 vss vss {NFET} w=2 l=0.15
X7 vss c1 xbit1_an vss {NFET} w=2 l=0.15
C0 xbit1_an vss 0.3f
.ends bank
"""

TOP = """
.subckt core tp tn vss ibias c0 c1
xpair tp tn vss ibias pair
xcoarse tp tn vss c0 c1 bank
.ends core
vsupply vdd 0 1.8
xcore tp tn vss ibias vdd vss core
"""

SWITCHES = [f"xcore.xcoarse.xbit{k}.{side}" for k in range(2) for side in ("ap", "an")]


def tank_nets(text):
    return dco.tank_nodes(text) | {dco.tail_node(text)} | {net_node(text, path) for path in SWITCHES}


# Nets under either spelling

@pytest.mark.parametrize("path, schematic, extracted", [
    ("xcore.xcoarse.xbit1.ap", "xcore.xcoarse.xbit1.ap", "xcore.xcoarse.xbit1_ap"),
    ("xcore.xcoarse.xbit0.an", "xcore.xcoarse.xbit0.an", "xcore.xcoarse.xbit0_an"),
    ("xcore.xpair.tail", "xcore.xpair.tail", "xcore.xpair.tail"),
    ("xcore.xcoarse.xbit1.tp", "tp", None),
    ("xcore.xcoarse.xbit1.c", "vss", None),
    ("xcore.xpair.ibias", "ibias", "ibias"),
    ("xcore.tn", "tn", "tn"),
])
def test_net_under_either_spelling(path, schematic, extracted):
    assert net_node(SCHEMATIC + TOP, path) == schematic
    if extracted is None:
        with pytest.raises(SimulationError):
            net_node(EXTRACTED + TOP, path)
    else:
        assert net_node(EXTRACTED + TOP, path) == extracted


@pytest.mark.parametrize("path", ["xcore.xcoarse.xbit2.ap", "xcore.xcoarse.xbit0.mid", "xcore.xpair.tgate",
                                  "xcore.xfine.xunit0.ap", "xnone.tp"])
def test_missing_net_fails_in_both(path):
    for cells in (SCHEMATIC, EXTRACTED):
        with pytest.raises(SimulationError):
            net_node(cells + TOP, path)


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationError):
        net_node(SCHEMATIC.replace(".subckt bank", ".subckt other") + TOP, "xcore.xcoarse.xbit0.ap")


# Devices by their terminal nets

def test_schematic_devices_on_the_tank():
    text = SCHEMATIC + TOP
    devices = touching({path: nodes for path, (_, nodes) in kit_mosfets(text, "xcore").items()}, tank_nets(text))
    assert sorted(devices) == ["xcore.xcoarse.xbit0.xswn", "xcore.xcoarse.xbit0.xswp", "xcore.xcoarse.xbit1.xswn",
                               "xcore.xcoarse.xbit1.xswp", "xcore.xpair.xpn", "xcore.xpair.xpp",
                               "xcore.xpair.xtail"]
    assert devices["xcore.xpair.xpp"] == {"d": "tp", "g": "tn", "s": "xcore.xpair.tail", "b": "vss"}
    assert devices["xcore.xcoarse.xbit0.xswp"] == {"d": "xcore.xcoarse.xbit0.ap", "g": "vdd", "s": "vss", "b": "vss"}
    assert len(terminal_sets(devices)) == 7


def test_extracted_fingers_give_the_same_devices():
    text = EXTRACTED + TOP
    found = kit_mosfets(text, "xcore")
    assert found["xcore.xpair.x1"] == (NFET, {"d": "vss", "g": "ibias", "s": "xcore.xpair.tail", "b": "vss"})
    devices = touching({path: nodes for path, (_, nodes) in found.items()}, tank_nets(text))
    assert sorted(devices) == ["xcore.xcoarse.x2", "xcore.xcoarse.x3", "xcore.xcoarse.x6", "xcore.xcoarse.x7"] + [
        f"xcore.xpair.x{n}" for n in range(6)]
    assert len(terminal_sets(devices)) == 7

    schematic = SCHEMATIC + TOP
    pair = {path: nodes for path, (_, nodes) in kit_mosfets(schematic, "xcore.xpair").items()}
    assert terminal_sets(touching(pair, tank_nets(schematic))) == terminal_sets(
        {path: nodes for path, nodes in devices.items() if path.startswith("xcore.xpair.")})


def test_devices_need_the_root_instance():
    with pytest.raises(SimulationError):
        kit_mosfets(SCHEMATIC + TOP, "xnone")


# Tail current

def test_tail_probes_in_either_netlist():
    assert dco.tail_probes(SCHEMATIC + TOP) == [f"@m.xcore.xpair.xtail.m{NFET}[id]"]
    assert dco.tail_probes(EXTRACTED + TOP) == [f"@m.xcore.xpair.x0.m{NFET}[id]", f"@m.xcore.xpair.x1.m{NFET}[id]"]


def test_missing_tail_fails():
    with pytest.raises(SimulationError):
        dco.tail_probes(SCHEMATIC.replace("xtail tail ibias", "xtail tp ibias") + TOP)


def test_summed_lines():
    assert dco.summed("tail_current", ["@a[id]", "@b[id]", "@c[id]"]) == [
        "let tail_current = @a[id]", "let tail_current = tail_current + @b[id]",
        "let tail_current = tail_current + @c[id]"]
    assert dco.summed("tail_current", ["@a[id]"]) == ["let tail_current = @a[id]"]
    with pytest.raises(SimulationError):
        dco.summed("tail_current", [])


def test_fingers_written_either_way_add_up(tmp_path):
    library = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
    fingers = f"""
.subckt tail_pair tail gate vss
X0 tail gate vss vss {NFET} w=4 l=1
X1 vss gate tail vss {NFET} w=4 l=1
.ends tail_pair
"""
    top = "xtail tail gate 0 tail_pair\n"
    listed = [f"@m.xtail.x0.m{NFET}[id]", f"@m.xtail.x1.m{NFET}[id]"]
    deck = "\n".join(["* fingers written either way", f".lib {library} tt", fingers, top,
                      "vtail supply tail dc 0", "vdrain supply 0 dc 0.6", "vgate gate 0 dc 0.9",
                      ".control", "set num_threads=1", f"save {' '.join(listed)} i(vtail)", "tran 1n 4n",
                      *dco.summed("tail_current", listed),
                      "wrdata sum.txt tail_current i(vtail)", ".endc", ".end", ""])
    (tmp_path / "sum.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sum.sp"], cwd=tmp_path, check=True, capture_output=True)
    _, wave = read_table(tmp_path / "sum.txt", ["tail_current", "source"])
    assert wave["tail_current"][-1] > 1e-5
    assert wave["tail_current"][-1] == pytest.approx(wave["source"][-1], rel=1e-6)


# The DCO core with a drawn pair and fine bank

def circuits_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice")))


def drawn_pair():
    lines = [".subckt dco_pair tp tn vdd vss ibias en"]
    lines += [f"X{n} {'tail tgate vss' if n % 2 else 'vss tgate tail'} vss {NFET} w=4 l=1" for n in range(60)]
    lines += [f"X{60 + n} {'tail tn tp' if n % 2 else 'tp tn tail'} vss {NFET} w=2 l=0.15" for n in range(24)]
    lines += [f"X{84 + n} {'tail tp tn' if n % 2 else 'tn tp tail'} vss {NFET} w=2 l=0.15" for n in range(24)]
    lines += [f"X108 ibias ibias vss vss {NFET} w=4 l=1", f"X109 vss vss vss vss {NFET} w=4 l=1",
              "X110 armed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", ".ends dco_pair"]
    return "\n".join(lines) + "\n"


def drawn_fine_bank():
    ports = " ".join(f"f{j}" for j in range(16))
    lines = [f".subckt fine_bank tp tn vss {ports}"]
    for j in range(16):
        lines += [f"X{4 * j} xp xunit{j}_ap {MIM} w=1.42 l=1.42",
                  f"X{4 * j + 1} xn xunit{j}_an {MIM} w=1.42 l=1.42",
                  f"X{4 * j + 2} vss f{j} xunit{j}_ap vss {NFET} w=2 l=0.15",
                  f"X{4 * j + 3} xunit{j}_an f{j} vss vss {NFET} w=2 l=0.15"]
    return "\n".join(lines + [".ends fine_bank"]) + "\n"


def deck_terminals(tmp_path, cells):
    corner = dco_range.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27, 11, "")
    deck, columns, terminals = dco_range.transient_deck(corner, 5, 3, tmp_path / "run.txt", cells)
    return deck, columns, terminals


def test_drawn_core_gives_the_schematic_count(tmp_path):
    deck, columns, terminals = deck_terminals(tmp_path, drawn_pair() + drawn_fine_bank() + circuits_text())
    core = {path: nodes for path, nodes in terminals.items() if path.startswith("xcore.")}
    assert len(core) == 60 + 48 + 2 * 9 + 2 * 16
    assert len(terminal_sets(core)) == dco_range.CORE_TANK_DEVICES == 53
    assert terminals["xcore.xfine.x3"] == {"d": "xcore.xfine.xunit0_an", "g": "vdd", "s": "vss", "b": "vss"}
    assert terminals["xcore.xfine.x2"] == {"d": "xcore.xfine.xunit0_ap", "g": "vdd", "s": "vss", "b": "vss"}
    assert terminals["xcore.xpair.x61"] == {"d": "tp", "g": "tn", "s": "xcore.xpair.tail", "b": "vss"}
    assert terminals["xcore.xpair.x0"] == {"d": "xcore.xpair.tail", "g": "xcore.xpair.tgate", "s": "vss", "b": "vss"}
    assert "xcore.xpair.x108" not in terminals and "xcore.xpair.x109" not in terminals
    assert "let tail_current = tail_current + @m.xcore.xpair.x59.msky130_fd_pr__nfet_01v8[id]" in deck
    assert "x60.msky130_fd_pr__nfet_01v8[id]" not in deck
    assert "xcore.xfine.xunit15_ap" in columns and "xcore.xpair.tgate" in columns


def test_missing_tank_devices_fail(tmp_path):
    # every fine unit loses its negative-side switch
    text = circuits_text().replace("xswn an f vss vss", "* xswn an f vss vss")
    with pytest.raises(SimulationError, match="37 tank devices"):
        deck_terminals(tmp_path, text)
    pair = drawn_pair().replace("tail tgate vss", "sink tgate vss").replace("vss tgate tail", "vss tgate sink")
    with pytest.raises(SimulationError, match="52 tank devices"):
        deck_terminals(tmp_path, pair + circuits_text())


def test_missing_switch_node_fails(tmp_path):
    bank = drawn_fine_bank().replace("xunit7_ap", "xunit7_bp")
    with pytest.raises(SimulationError, match="xunit7"):
        deck_terminals(tmp_path, bank + circuits_text())


def test_deck_writes_the_summed_tail_current(tmp_path):
    deck, columns, _ = deck_terminals(tmp_path, circuits_text())
    assert columns[:3] == ["tp", "tn", "tail_current"]
    lines = deck.splitlines()
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert written == ["v(tp)", "v(tn)", "tail_current"] + [f"v({node})" for node in columns[3:]]
    assert lines.index("let tail_current = @m.xcore.xpair.xtail.msky130_fd_pr__nfet_01v8[id]") < lines.index(
        next(line for line in lines if line.startswith("wrdata")))


# The drawn core in the cells' netlist, ahead of the schematic's wrapper

DRAWN_CORE = f"""
.subckt dco_core tp tn vdd vss ibias en c0 c1 f0 f1
X0 xpair_armed xpair_timing vss sky130_fd_pr__res_high_po_0p35 l=120
X1 xcoarse_xbit1_ap c1 vss vss {NFET} w=2 l=0.15 m=2
X2 tp xcoarse_xbit1_ap {MIM} l=1.26 w=1.26 m=2
.ends dco_core
"""


def test_first_definition_of_a_subcircuit_wins():
    text = DRAWN_CORE + (ROOT / "circuits/dco_core.spice").read_text() + "xcore tp tn vdd vss ib en c0 c1 f0 f1 dco_core\n"
    assert net_node(text, "xcore.xpair.armed") == "xcore.xpair_armed"
    assert net_node(text, "xcore.xcoarse.xbit1.ap") == "xcore.xcoarse_xbit1_ap"
    assert list(kit_mosfets(text, "xcore")) == ["xcore.x1"]


def test_drawn_core_stands_in_for_each_bank():
    parts = spice.drawn_parts(DRAWN_CORE, 1.8).splitlines()
    assert parts[0] == ".subckt coarse_bank tp tn vss c0 c1"
    assert parts[2] == "xcore tp tn supply vss vss vss c0 c1 vss vss dco_core"
    assert parts[4] == ".subckt fine_bank tp tn vss f0 f1"
    assert parts[6] == "xcore tp tn supply vss vss vss vss vss f0 f1 dco_core"
    assert "vsupply supply vss 1.8" in parts


def test_schematic_cells_get_no_stand_ins():
    assert spice.drawn_parts(SCHEMATIC, 1.8) == ""
    assert spice.drawn_parts(DRAWN_CORE + ".subckt fine_bank tp tn vss f0 f1\n.ends\n", 1.8).count(".subckt") == 1



def test_includes_bring_the_stand_ins_from_a_file(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(DRAWN_CORE)
    corner = spice.Corner("tt", tmp_path / "header.spice", cells, tmp_path / "run", 1.8, 27, 11, "")
    lines = corner.includes("circuits/dco_core.spice").splitlines()
    assert lines[-1] == f".include {tmp_path / 'run' / spice.DRAWN_PARTS}"
    assert ".subckt fine_bank" in (tmp_path / "run" / spice.DRAWN_PARTS).read_text()
    cells.write_text(SCHEMATIC)
    assert len(corner.includes().splitlines()) == 2


class _Corner:
    vdd = 1.8


def test_oscillator_lines_take_fine_control_nets():
    nets = [f"f{unit}" for unit in range(dco.FINE_UNITS)]
    held = next(line for line in dco.oscillator_lines(_Corner(), 3, 5) if line.startswith("xcore "))
    driven = next(line for line in dco.oscillator_lines(_Corner(), 3, 5, fine_controls=nets) if line.startswith("xcore "))
    assert held.split()[-1 - dco.FINE_UNITS:-1] == ["vdd"] * 5 + ["vss"] * 11
    assert driven.split()[-1 - dco.FINE_UNITS:-1] == nets
    assert driven.split()[:-1 - dco.FINE_UNITS] == held.split()[:-1 - dco.FINE_UNITS]


def test_oscillator_lines_need_every_fine_net():
    with pytest.raises(ValueError):
        dco.oscillator_lines(_Corner(), 3, 5, fine_controls=["f0", "f1"])
