import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txpll import measure

spec = importlib.util.spec_from_file_location(
    "buffer_bench", Path(__file__).resolve().parent.parent / "benches" / "buffer.py")
buffer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buffer)


def test_fundamental_amplitude_and_phase():
    frequency = 3.2e9
    time = np.linspace(0, 20 / frequency, 20001)
    signal = 1.8 + 0.4 * np.cos(2 * np.pi * frequency * time - 0.3)
    value = buffer.fundamental(time, signal, frequency, 2 / frequency, 10)
    assert abs(value) == pytest.approx(0.4, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.3, abs=1e-3)


def test_fundamental_needs_whole_window():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasurementError):
        buffer.fundamental(time, np.zeros_like(time), 3.2e9, 0.5e-9, 10)


def test_input_capacitance_of_known_capacitor():
    # RC driven by a sine: the node voltage is the source divided by 1 + jwRC
    frequency = 3.2e9
    capacitance = 25e-15
    omega = 2 * np.pi * frequency
    time = np.linspace(0, 30 / frequency, 30001)
    ratio = 1 / (1 + 1j * omega * buffer.SOURCE_OHMS * capacitance)
    source = 1.8 + 0.5 * np.sin(omega * time)
    node = 1.8 + 0.5 * np.abs(ratio) * np.sin(omega * time + np.angle(ratio))
    value = buffer.input_capacitance(time, node, source, frequency, 5 / frequency, 20)
    assert value == pytest.approx(capacitance, rel=1e-3)


def test_input_capacitance_ignores_a_resistor():
    frequency = 3.2e9
    time = np.linspace(0, 30 / frequency, 30001)
    source = 1.8 + 0.5 * np.sin(2 * np.pi * frequency * time)
    node = 1.8 + 0.25 * np.sin(2 * np.pi * frequency * time)
    value = buffer.input_capacitance(time, node, source, frequency, 5 / frequency, 20)
    assert abs(value) < 1e-18


def test_edge_delays_pair_each_edge_with_latest_reference():
    reference = np.array([0.0, 1.0, 2.0, 3.0])
    edges = np.array([-0.5, 0.3, 1.3, 2.3, 3.3])
    assert np.allclose(buffer.edge_delays(reference, edges), [0.3, 0.3, 0.3, 0.3])


def test_edge_delays_without_reference_fail():
    with pytest.raises(measure.MeasurementError):
        buffer.edge_delays([5.0], [1.0, 2.0])
