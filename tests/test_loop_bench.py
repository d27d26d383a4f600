import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from txpll.spice import Corner, SimulationError

spec = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parent.parent / "benches/loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 10e-9


def ref_rises(text):
    """Times at which the REF source's PWL starts each rise."""
    values = re.findall(r"([-\d.e]+)p ([\d.]+)", text)
    points = [(float(time) * 1e-12, float(level)) for time, level in values]
    return np.array([time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after > 0])


def test_stepped_reference_keeps_every_edge_on_its_grid():
    first, step_at, step = 3.2e-9, 3.2e-9 + 120 * PERIOD, 2e-12
    rises = ref_rises(bench.reference(1.8, first, 3.2e-9 + 140 * PERIOD, step_at, step))
    assert rises.size == 140
    expected = first + np.arange(140) * PERIOD + np.where(np.arange(140) >= 120, step, 0.0)
    assert np.max(np.abs(rises - expected)) < 1e-16


def test_negative_step_moves_ref_earlier():
    first = 3.2e-9
    rises = ref_rises(bench.reference(1.8, first, first + 10 * PERIOD, first + 5 * PERIOD, -4e-12))
    assert np.diff(rises)[4] == pytest.approx(PERIOD - 4e-12, abs=1e-16)
    assert np.diff(rises)[3] == pytest.approx(PERIOD, abs=1e-16)


def test_unstepped_reference_is_a_pulse():
    assert "pulse(0 1.8 3.2e-09" in bench.reference(1.8, 3.2e-9)


def test_reference_before_time_zero_fails():
    with pytest.raises(SimulationError):
        bench.reference(1.8, 0.0, 100e-9, 50e-9, 2e-12)


def placement(period=0.3125e-9):
    edges = np.array([7.4e-9, 17.4e-9, 27.4e-9, 37.4e-9, 47.4e-9])
    return bench.Placement(edges, period, 0.1e-9)


def test_expected_edges_follow_the_dco_period_after_the_last():
    held = placement()
    assert held.expected_edge(1) == pytest.approx(17.4e-9)
    assert held.expected_edge(4) == pytest.approx(47.4e-9)
    assert held.expected_edge(7) == pytest.approx(47.4e-9 + 3 * 32 * 0.3125e-9)


def test_source_edge_puts_ckv32_late_by_the_skew():
    held = placement()
    assert held.source_edge(4, 3e-12) == pytest.approx(held.expected_edge(4) - 3e-12 - 0.1e-9)
    assert held.source_edge(4, -3e-12) > held.source_edge(4, 3e-12)


def test_walk_places_every_skew_one_edge_a_cycle():
    held = placement(0.31e-9)
    edges = bench.walk_edges(held)
    walk = edges[-bench.WALK_SKEWS.size:]
    first = bench.ALIGNED_EDGE + 1
    clocks = np.array([held.expected_edge(first + index) for index in range(bench.WALK_SKEWS.size)])
    assert np.allclose(clocks - (walk + held.ref_delay), bench.WALK_SKEWS, atol=1e-16)
    assert bench.WALK_SKEWS[0] > 0 > bench.WALK_SKEWS[-1]
    assert np.all(np.diff(edges) > 0.6 / bench.REFERENCE)
    assert edges[0] == pytest.approx(bench.PROBE_EDGE)


def test_reference_from_edges_starts_each_rise_there():
    edges = 5e-9 + np.arange(4) * PERIOD + np.array([0, 1e-12, -2e-12, 0])
    assert np.allclose(ref_rises(bench.reference(1.8, None, edges=edges)), edges, atol=1e-16)


@pytest.mark.parametrize("edges", [[0.0, 10e-9], [5e-9, 8e-9], []])
def test_reference_edges_out_of_order_fail(edges):
    with pytest.raises(SimulationError):
        bench.reference(1.8, None, edges=edges)


def test_loop_deck_sets_the_drawn_one_shot(tmp_path):
    ports = " ".join([f"c{k}" for k in range(9)] + [f"f{j}" for j in range(16)])
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt dco_core tp tn vdd vss ibias en {ports}\n"
                     "X0 xpair_armed xpair_timing vss sky130_fd_pr__res_high_po_0p35 l=120\n.ends dco_core\n")
    corner = Corner("tt", tmp_path / "header.spice", cells, tmp_path, 1.8, 27, 11, "")
    assert bench.enable_edge(corner) == ".ic v(xcore.xpair_armed)=1.8\n"
