import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txpll.measure import MeasurementError

spec = importlib.util.spec_from_file_location(
    "bias_bench", Path(__file__).resolve().parent.parent / "benches" / "bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)


def test_settle_of_a_rising_exponential():
    time = np.linspace(0, 1e-6, 100001)
    tau = 50e-9
    signal = np.where(time < 100e-9, 0.0, 1 - np.exp(-(time - 100e-9) / tau))
    settle = bias.settle_time(time, signal, 1.0, 100e-9)
    assert settle == pytest.approx(tau * np.log(10), rel=1e-3)


def test_settle_counts_a_late_excursion():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.ones_like(time)
    signal[(time > 300e-9) & (time < 400e-9)] = 1.3
    assert bias.settle_time(time, signal, 1.0, 0.0) == pytest.approx(400e-9, abs=0.2e-9)


def test_settle_of_a_falling_signal():
    time = np.linspace(0, 1e-6, 100001)
    signal = 1 + np.exp(-time / 20e-9)
    assert bias.settle_time(time, signal, 1.0, 0.0) == pytest.approx(20e-9 * np.log(10), rel=1e-3)


def test_signal_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, 0.5 * np.ones_like(time), 1.0, 0.0)


def test_zero_final_or_garbled_input_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, np.zeros_like(time), 0.0, 0.0)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, np.full_like(time, np.nan), 1.0, 0.0)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, np.ones(10), 1.0, 0.0)


def test_worst_in_both_orders():
    assert bias.worst({"a": 30e-9, "b": 70e-9}) == ("b", 70e-9)
    assert bias.worst({"b": 70e-9, "a": 30e-9}) == ("b", 70e-9)
    with pytest.raises(MeasurementError):
        bias.worst({})


def test_running_mean_of_a_square_wave():
    time = np.linspace(0, 100e-9, 100001)
    signal = np.where((time * 1e9) % 1 < 0.5, 2.0, 0.0)
    mean = bias.running_mean(time, signal, 10e-9)
    assert mean[-1] == pytest.approx(1.0, abs=2e-3)


def decks(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    corner = bias.Corner("tt", tmp_path / "header.spice", netlist, tmp_path, 1.8, 27, 11, "")
    return bias.start_deck(corner, "start.dat"), bias.final_deck(corner)


def circuits_text():
    root = Path(__file__).resolve().parent.parent / "circuits"
    return "\n".join(path.read_text() for path in sorted(root.glob("*.spice")))


def test_decks_add_the_tail_fingers_found_by_their_nets(tmp_path):
    tail = "@m.xcore.xpair.xtail.msky130_fd_pr__nfet_01v8[id]"
    start, final = decks(tmp_path, circuits_text())
    assert f"let current_dco_tail = {tail}\n" in start and f"let final_dco_tail = {tail}\n" in final
    written = next(line for line in start.splitlines() if line.startswith("wrdata")).split()[2:]
    assert written == ["v(en)", "v(tp)", "v(tn)"] + [f"current_{name}" for name in bias.CURRENTS]

    fingers = [f"X{n} {'tail tgate vss' if n % 2 else 'vss tgate tail'} vss sky130_fd_pr__nfet_01v8 w=4 l=1"
               for n in range(4)]
    pair = "\n".join([".subckt dco_pair tp tn vdd vss ibias en", *fingers,
                      "X4 tail tn tp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
                      "X5 tn tp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15", ".ends dco_pair", ""])
    start, final = decks(tmp_path, pair + circuits_text())
    sums = [line for line in final.splitlines() if line.startswith("let final_dco_tail")]
    assert sums == ["let final_dco_tail = @m.xcore.xpair.x0.msky130_fd_pr__nfet_01v8[id]"] + [
        f"let final_dco_tail = final_dco_tail + @m.xcore.xpair.x{n}.msky130_fd_pr__nfet_01v8[id]" for n in (1, 2, 3)]
    assert start.count("xcore.xpair.x") == 2 * 4
