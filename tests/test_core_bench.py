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


def test_deck_drives_the_codes_and_saves_only_the_tank(tmp_path):
    corner = core.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27, 11, "")
    text = core.deck(corner, 511, 11, tmp_path / "data.txt")
    instance = next(line for line in text.splitlines() if line.startswith("xcore"))
    nodes = instance.split()[7:-1]
    assert nodes[:9] == ["vdd"] * 9
    assert nodes[9:] == ["vdd"] * 11 + ["vss"] * 5
    assert "save v(tp) v(tn)" in text
