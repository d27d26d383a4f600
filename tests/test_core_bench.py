import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txpll.measure import MeasurementError

spec = importlib.util.spec_from_file_location(
    "core_bench", Path(__file__).resolve().parent.parent / "benches" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def wave(frequency, decay=0.0):
    time = np.arange(0, core.STOP, 2e-12)
    return time, 0.8 * np.exp(-decay * time) * np.sin(2 * np.pi * frequency * time)


def test_frequency_of_a_steady_oscillation():
    time, difference = wave(3.217e9)
    assert core.oscillation_frequency(time, difference) == pytest.approx(3.217e9, rel=1e-4)


def test_frequency_tells_apart_a_factor_of_two():
    time, difference = wave(1.6e9)
    assert core.oscillation_frequency(time, difference) == pytest.approx(1.6e9, rel=1e-4)


def test_decaying_oscillation_fails():
    time, difference = wave(3.2e9, decay=1 / 5e-9)
    with pytest.raises(MeasurementError):
        core.oscillation_frequency(time, difference)


def test_no_oscillation_fails():
    time = np.arange(0, core.STOP, 2e-12)
    with pytest.raises(MeasurementError):
        core.oscillation_frequency(time, np.zeros_like(time))


@pytest.mark.parametrize("lowest, highest, margin", [
    (3.10e9, 3.35e9, 20e6),
    (3.05e9, 3.29e9, 10e6),
    (3.13e9, 3.40e9, -10e6),
    (3.00e9, 3.27e9, -10e6),
])
def test_margin_takes_the_worse_end(lowest, highest, margin):
    assert core.range_margin(lowest, highest) == pytest.approx(margin, abs=1)


def test_ends_in_the_wrong_order_fail():
    with pytest.raises(MeasurementError):
        core.range_margin(3.3e9, 3.1e9)


def corner_at(folder):
    return core.Corner("tt", folder / "header.spice", folder / "cells.spice", folder, 1.8, 27, 11, "")


def test_deck_drives_the_codes_and_saves_only_the_tank(tmp_path):
    text = core.deck(corner_at(tmp_path), 511, 11, tmp_path / "data.txt", ".subckt dco_pair tp tn\n.ends\n")
    instance = next(line for line in text.splitlines() if line.startswith("xcore"))
    nodes = instance.split()[7:-1]
    assert nodes[:9] == ["vdd"] * 9
    assert nodes[9:] == ["vdd"] * 11 + ["vss"] * 5
    assert "save v(tp) v(tn)" in text


def test_schematic_parts_bring_the_core_wrapper(tmp_path):
    text = core.deck(corner_at(tmp_path), 0, 4, tmp_path / "data.txt", ".subckt dco_pair tp tn\n.ends\n")
    assert "circuits/dco_core.spice" in text


def test_drawn_core_is_not_defined_twice(tmp_path):
    netlist = "* extracted\n.SUBCKT dco_core tp tn vdd vss\n.ENDS\n"
    text = core.deck(corner_at(tmp_path), 0, 4, tmp_path / "data.txt", netlist)
    assert "circuits/dco_core.spice" not in text
    assert "circuits/coil.spice" in text


def test_core_wrapper_named_in_a_comment_is_not_a_definition():
    assert not core.carries_core("* .subckt dco_core tp tn\n.subckt dco_core_old a\n")
