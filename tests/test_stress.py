import numpy as np
import pytest

from txpll.measure import MeasurementError
from txpll.spice import SimulationError, instance_nodes
from txpll.stress import JUNCTION_PAIRS, STRESS_PAIRS, largest_voltage, oriented, terminal_sets, touching


def device(d=0.0, g=0.0, s=0.0, b=0.0):
    return {"d": d, "g": g, "s": s, "b": b}


# Largest terminal voltage

def test_pair_on_a_tank_by_hand():
    time = np.linspace(0, 1e-9, 401)
    swing = np.sin(2 * np.pi * 3.2e9 * time)
    pair = device(d=1.8 + 0.4 * swing, g=1.8 - 0.5 * swing, s=0.3, b=0.0)
    value, name, pair_name = largest_voltage({"xpp": pair})
    assert value == pytest.approx(2.0, abs=2e-3)
    assert (name, pair_name) == ("xpp", "gs")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("pair, terminals", [
    ("gs", dict(g=1.0, s=-0.5, d=0.2, b=-0.5)),
    ("gd", dict(g=1.0, d=-0.5, s=0.2, b=0.2)),
    ("ds", dict(d=1.0, s=-0.5, g=0.2, b=-0.2)),
    ("bs", dict(b=1.0, s=-0.5, g=0.2, d=0.2)),
])
def test_each_pair_can_set_the_worst(pair, terminals, sign):
    flipped = {terminal: sign * level for terminal, level in terminals.items()}
    assert largest_voltage({"m1": device(**flipped)}) == (pytest.approx(1.5), "m1", pair)


def test_drain_bulk_is_not_stress():
    switch = device(d=2.4, g=1.2, s=1.0, b=0.0)
    assert largest_voltage({"m1": switch}) == (pytest.approx(1.4), "m1", "ds")
    assert largest_voltage({"m1": switch}, JUNCTION_PAIRS) == (pytest.approx(2.4), "m1", "db")


def test_worst_device_in_either_order():
    lower = device(d=1.2)
    higher = device(d=np.array([0.1, 1.5, 0.3]))
    assert largest_voltage({"lower": lower, "higher": higher})[:2] == (pytest.approx(1.5), "higher")
    assert largest_voltage({"higher": higher, "lower": lower})[:2] == (pytest.approx(1.5), "higher")


def test_worst_pair_in_either_order():
    assert largest_voltage({"m1": device(d=1.1, g=1.7)}, STRESS_PAIRS)[2] == "gs"
    assert largest_voltage({"m1": device(d=1.7, g=1.1)}, STRESS_PAIRS)[2] == "ds"


def test_peak_not_mean_or_peak_to_peak():
    wave = 0.9 + 0.6 * np.sin(np.linspace(0, 4 * np.pi, 801))
    assert largest_voltage({"m1": device(d=wave)})[0] == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("devices", [
    {},
    {"m1": {"d": 1.0, "g": 1.0, "s": 0.0}},
    {"m1": device(d=np.array([1.0, np.nan]))},
    {"m1": device(g=np.inf)},
    {"m1": device(d=np.array([]))},
    {"m1": device(d=np.zeros(3), g=np.zeros(4))},
])
def test_garbled_devices_fail(devices):
    with pytest.raises(MeasurementError):
        largest_voltage(devices)


# Nodes from a netlist

NETLIST = """* test netlist
.subckt inner a b vss w=1
m1 a b vss vss nfet w={w}
xsw a b mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ comment a b c
xr mid 0 vss sky130_fd_pr__res_high_po_0p35 l=20
.ends inner
.subckt outer p n vss
xone p n vss inner w=2
xtwo n
+ p vss inner
.ends outer
vsupply vdd 0 1.8
xtop tp tn vss outer
"""


def test_ports_map_and_inner_nodes_take_the_path():
    assert instance_nodes(NETLIST, "xtop.xone.xsw") == ["tp", "tn", "xtop.xone.mid", "vss"]
    assert instance_nodes(NETLIST, "XTOP.xtwo.xsw") == ["tn", "tp", "xtop.xtwo.mid", "vss"]
    assert instance_nodes(NETLIST, "xtop.xone.xr") == ["xtop.xone.mid", "0", "vss"]
    assert instance_nodes(NETLIST, "xtop") == ["tp", "tn", "vss"]


@pytest.mark.parametrize("path", ["xtop.xthree.xsw", "xtop.xone.xnone", "xnone"])
def test_missing_instance_fails(path):
    with pytest.raises(SimulationError):
        instance_nodes(NETLIST, path)


def test_wrong_port_count_fails():
    with pytest.raises(SimulationError):
        instance_nodes(NETLIST.replace("xtop tp tn vss outer", "xtop tp tn outer"), "xtop.xone.xsw")
    with pytest.raises(SimulationError):
        instance_nodes(NETLIST + "xtwice tp tn vss outer\nxtwice tp tn vss outer\n", "xtwice")


# Devices found by their nets

FINGERS = {
    "x0": {"d": "tail", "g": "tn", "s": "tp", "b": "vss"},
    "x1": {"d": "tp", "g": "tn", "s": "tail", "b": "vss"},
    "x2": {"d": "vss", "g": "c0", "s": "ap", "b": "vss"},
    "x3": {"d": "ap", "g": "c0", "s": "vss", "b": "vss"},
    "x4": {"d": "vss", "g": "bias", "s": "tail", "b": "vss"},
    "x5": {"d": "vss", "g": "vss", "s": "vss", "b": "vss"},
    "x6": {"d": "armed", "g": "en", "s": "vdd", "b": "vdd"},
    "x7": {"d": "inner", "g": "en", "s": "other", "b": "vss"},
}


def test_touching_takes_drain_gate_or_source():
    assert sorted(touching(FINGERS, {"tp", "tail", "ap"})) == ["x0", "x1", "x2", "x3", "x4"]
    assert sorted(touching(FINGERS, {"tn"})) == ["x0", "x1"]
    assert touching(FINGERS, {"vdda"}) == {}


def test_fingers_either_way_round_count_once():
    assert len(terminal_sets(touching(FINGERS, {"tp", "tail", "ap"}))) == 3


def test_fingers_turned_the_schematic_way():
    turned = oriented(FINGERS, {"tp", "tn", "ap"})
    assert turned["x0"] == FINGERS["x1"]
    assert turned["x2"] == FINGERS["x3"]
    assert turned["x4"] == {"d": "tail", "g": "bias", "s": "vss", "b": "vss"}
    for name in ("x1", "x3", "x5", "x6", "x7"):
        assert turned[name] == FINGERS[name]


def test_a_backwards_finger_would_read_its_junction_as_stress():
    levels = {"tail": np.full(2, 0.4), "tn": np.array([2.2, 1.0]), "tp": np.array([1.0, 2.2]), "vss": 0.0}
    finger = {"x0": {"d": "tail", "g": "tn", "s": "tp", "b": "vss"}}

    def bulk_source(devices):
        return largest_voltage({name: {terminal: levels[net] for terminal, net in terminals.items()}
                                for name, terminals in devices.items()}, (("b", "s"),))[0]

    assert bulk_source(finger) == pytest.approx(2.2)
    assert bulk_source(oriented(finger, {"tp", "tn"})) == pytest.approx(0.4)
