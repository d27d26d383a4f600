import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "dco_range", Path(__file__).resolve().parent.parent / "benches/dco_range.py")
dco_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_range)


def ideal_table(inductance=1e-9, fixed=1.9e-12, lsb=2.5e-15, unit=0.6e-15, codes=512, units=17):
    capacitance = fixed + lsb * np.arange(codes)[:, None] + unit * np.arange(units)[None, :]
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_fit_recovers_known_tank():
    capacitance = np.array([0.0, 0.4e-12, 1.2e-12])
    measured = dco_range.tank_frequency(1.02e-9, 0.7e-12, capacitance)
    inductance, fixed = dco_range.fit_tank(capacitance, measured)
    assert inductance == pytest.approx(1.02e-9, rel=1e-9)
    assert fixed == pytest.approx(0.7e-12, rel=1e-9)


def test_known_tank_frequency():
    assert dco_range.tank_frequency(1e-9, 2.47e-12, 0.0) == pytest.approx(3.2025e9, rel=1e-4)


def test_fit_rejects_garbled_points():
    with pytest.raises(ValueError):
        dco_range.fit_tank([1e-12], [3e9])
    with pytest.raises(ValueError):
        dco_range.fit_tank([1e-12, 2e-12], [3e9, np.nan])
    with pytest.raises(ValueError):
        dco_range.fit_tank([1e-12, 1e-12], [3e9, 3.1e9])


def test_coarse_capacitance_adds_bits():
    table = dco_range.coarse_capacitance(1.0, [0.1, 0.2, 0.4])
    assert np.allclose(table, [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7])


def test_overlap_of_ideal_bank():
    table = ideal_table()
    overlap = dco_range.band_overlap(table, 3.12e9, 3.28e9)
    # near 3.12 GHz seven units of 0.6 fF outweigh one 2.5 fF step by 1.7 fF
    slope = 3.12e9 / (2 * (1 / ((2 * np.pi * 3.12e9) ** 2 * 1e-9)))
    assert overlap == pytest.approx(1.7e-15 * slope, rel=0.03)
    assert overlap > 0


def test_overlap_sign_catches_a_gap():
    table = ideal_table(lsb=5e-15)
    assert dco_range.band_overlap(table, 3.12e9, 3.28e9) < 0


def test_overlap_picks_the_worst_pair_in_either_order():
    table = ideal_table()
    code = int(np.argmin(np.abs(table[:, 8] - 3.2e9)))
    for wide in (code, code + 1):
        bumped = table.copy()
        bumped[wide:] -= 0.5e6
        bumped[wide + 1:] += 0.5e6
        assert dco_range.band_overlap(bumped, 3.12e9, 3.28e9) < dco_range.band_overlap(table, 3.12e9, 3.28e9)


def test_fine_step_is_largest_in_band():
    table = ideal_table()
    step = dco_range.largest_fine_step(table, 3.12e9, 3.28e9)
    slope = 3.28e9 / (2 * (1 / ((2 * np.pi * 3.28e9) ** 2 * 1e-9)))
    assert step == pytest.approx(0.6e-15 * slope, rel=0.02)
    for column in (3, 12):
        uneven = table.copy()
        uneven[:, column:] -= 0.2e6
        assert dco_range.largest_fine_step(uneven, 3.12e9, 3.28e9) == pytest.approx(step + 0.2e6, rel=0.02)


def test_preset_and_coarse_step():
    table = ideal_table()
    preset = dco_range.preset_code(table, 3.2e9)
    assert abs(table[preset, 8] - 3.2e9) < 1e6 or abs(table[preset, 7] - 3.2e9) < 1e6
    lsb = dco_range.coarse_step(table, 3.12e9, 3.28e9, 8)
    assert 1.5e6 < lsb < 1.8e6


def test_garbled_table_raises():
    table = ideal_table()
    with pytest.raises(ValueError):
        dco_range.band_overlap(table[:, ::-1], 3.12e9, 3.28e9)
    broken = table.copy()
    broken[10, 3] = np.nan
    with pytest.raises(ValueError):
        dco_range.largest_fine_step(broken, 3.12e9, 3.28e9)
    with pytest.raises(ValueError):
        dco_range.band_overlap(table, 5e9, 6e9)
    with pytest.raises(ValueError):
        dco_range.band_overlap(table[0], 3.12e9, 3.28e9)


def test_run_time_needs_the_report():
    assert dco_range.run_time("Accepted timepoints = 1500\nTransient analysis time = 7.5\n") == (1500, 7.5)
    with pytest.raises(dco_range.MeasurementError):
        dco_range.run_time("Total analysis time = 7.5\n")


def test_terminal_voltage_takes_the_worst_pair():
    time = np.linspace(0, 1, 101)
    drain = 1.8 + 0.4 * np.sin(2 * np.pi * time)
    devices = {"pair": {"d": drain, "g": 1.8 - 0.4 * np.sin(2 * np.pi * time), "s": 0.3, "b": 0.0},
               "switch": {"d": np.full_like(time, 0.9), "g": 0.0, "s": 0.0, "b": 0.0}}
    assert dco_range.largest_terminal_voltage(devices) == pytest.approx(2.2, abs=1e-3)


def test_terminal_voltage_rejects_bad_devices():
    with pytest.raises(ValueError):
        dco_range.largest_terminal_voltage({})
    with pytest.raises(ValueError):
        dco_range.largest_terminal_voltage({"lone": {"d": 1.0}})
    with pytest.raises(ValueError):
        dco_range.largest_terminal_voltage({"broken": {"d": np.array([1.0, np.nan]), "s": 0.0}})


def test_stressed_devices_cover_pair_and_switches():
    wave = {name: np.zeros(3) for name, _ in dco_range.switch_nodes()}
    wave.update(tp=np.full(3, 2.0), tn=np.full(3, 1.6), tail=np.full(3, 0.3))
    devices = dco_range.stressed_devices(3, 5, 1.8, wave)
    assert len(devices) == 2 + 2 * (dco_range.COARSE_BITS + dco_range.FINE_UNITS)
    assert devices["coarse1_ap"]["g"] == 1.8 and devices["coarse2_an"]["g"] == 0.0
    assert devices["fine4_ap"]["g"] == 1.8 and devices["fine5_ap"]["g"] == 0.0
    assert dco_range.largest_terminal_voltage(devices) == pytest.approx(2.0)
