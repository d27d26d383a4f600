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
    assert inductance == pytest.approx(1.02e-9, rel=1e-9, abs=0)
    assert fixed == pytest.approx(0.7e-12, rel=1e-9, abs=0)


def test_known_tank_frequency():
    assert dco_range.tank_frequency(1e-9, 2.47e-12, 0.0) == pytest.approx(3.2025e9, rel=1e-4, abs=0)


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
    assert overlap == pytest.approx(1.7e-15 * slope, rel=0.03, abs=0)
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


def test_codes_near_range_cover_the_band_and_margin():
    table = ideal_table()
    meets = np.flatnonzero(dco_range.touches(table, 3.12e9, 3.28e9, 4, 11))
    codes = dco_range.codes_near_range(table, 3.12e9, 3.28e9, margin=2)
    assert codes == list(range(meets[0] - 2, meets[-1] + 3))
    assert dco_range.codes_near_range(table, 3.12e9, 3.28e9, margin=0) == list(meets)


def test_codes_near_range_stop_at_the_ends():
    table = ideal_table()
    codes = dco_range.codes_near_range(table, table[5, 11], table[0, 4], margin=3)
    assert codes[0] == 0
    assert codes == list(range(0, codes[-1] + 1))


def test_codes_near_range_need_a_band_inside():
    with pytest.raises(ValueError):
        dco_range.codes_near_range(ideal_table(), 5e9, 6e9)


def test_measured_codes_replace_the_sum_and_open_a_gap():
    lsb, unit = 2.5e-15, 0.6e-15
    superposed = 1.9e-12 + lsb * np.arange(512)
    table = dco_range.tank_frequency(1e-9, 0.0, superposed[:, None] + unit * np.arange(17)[None, :])
    before = dco_range.band_overlap(table, 3.12e9, 3.28e9)

    # one code measured 4 LSB above its sum, as where coupled bits carry
    code = int(np.flatnonzero(dco_range.touches(table, 3.12e9, 3.28e9, 4, 11))[0]) + 5
    coarse = dco_range.with_measured_codes(superposed, {code: superposed[code] + 4 * lsb})
    assert coarse[code] == pytest.approx(superposed[code] + 4 * lsb, rel=1e-12)
    assert np.array_equal(np.delete(coarse, code), np.delete(superposed, code))
    table = dco_range.tank_frequency(1e-9, 0.0, coarse[:, None] + unit * np.arange(17)[None, :])
    assert before > 0
    assert dco_range.band_overlap(table, 3.12e9, 3.28e9) < 0


def test_measured_codes_reject_a_garbled_value():
    with pytest.raises(dco_range.MeasurementError):
        dco_range.with_measured_codes(np.zeros(512), {7: np.nan})


def test_fine_step_is_largest_in_band():
    table = ideal_table()
    step = dco_range.largest_fine_step(table, 3.12e9, 3.28e9)
    slope = 3.28e9 / (2 * (1 / ((2 * np.pi * 3.28e9) ** 2 * 1e-9)))
    assert step == pytest.approx(0.6e-15 * slope, rel=0.02, abs=0)
    for column in (3, 12):
        uneven = table.copy()
        uneven[:, column:] -= 0.2e6
        assert dco_range.largest_fine_step(uneven, 3.12e9, 3.28e9) == pytest.approx(step + 0.2e6, rel=0.02, abs=0)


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


def circuits_text():
    root = Path(__file__).resolve().parent.parent / "circuits"
    return "\n".join(path.read_text() for path in sorted(root.glob("*.spice")))


def test_tank_devices_resolve_from_the_circuits(tmp_path):
    corner = dco_range.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27, 11, "")
    _, columns, terminals = dco_range.transient_deck(corner, 5, 3, tmp_path / "run.txt", circuits_text())
    assert len(terminals) == 3 + 2 * (dco_range.COARSE_BITS + dco_range.FINE_UNITS) + 2
    assert terminals["xcore.xpair.xpp"] == {"d": "tp", "g": "tn", "s": "xcore.xpair.tail", "b": "vss"}
    assert terminals["xcore.xpair.xtail"] == {"d": "xcore.xpair.tail", "g": "xcore.xpair.tgate", "s": "vss", "b": "vss"}
    assert terminals["xbuffer.xinn"] == {"d": "xbuffer.m1p", "g": "tn", "s": "xbuffer.tail1", "b": "vss"}
    assert terminals["xcore.xcoarse.xbit2.xswn"]["d"] == "xcore.xcoarse.xbit2.an"
    assert [terminals[f"xcore.xcoarse.xbit{k}.xswp"]["g"] for k in range(4)] == ["vdd", "vss", "vdd", "vss"]
    assert [terminals[f"xcore.xfine.xunit{j}.xswn"]["g"] for j in range(2, 5)] == ["vdd", "vss", "vss"]
    saved = {node for device in terminals.values() for node in device.values()}
    assert saved <= set(columns)


def test_settled_waves_feed_the_stress():
    terminals = {"xpp": {"d": "tp", "g": "tn", "s": "tail", "b": "0"}}
    wave = {"tp": np.array([2.2, 1.3]), "tn": np.array([1.3, 2.3]), "tail": np.array([0.4, 0.4])}
    devices = dco_range.terminal_waves(terminals, wave)
    assert devices["xpp"]["b"] == 0.0
    assert dco_range.largest_voltage(devices) == (pytest.approx(1.9, rel=1e-6, abs=0), "xpp", "gs")
    with pytest.raises(KeyError):
        dco_range.terminal_waves({"xpp": {"d": "missing"}}, wave)


def test_device_count_leaves_out_the_control_block(tmp_path):
    corner = dco_range.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27, 11, "")
    deck, _, _ = dco_range.transient_deck(corner, 5, 3, tmp_path / "run.txt", circuits_text())
    circuit = deck[:deck.index(".control")]
    assert dco_range.count_devices(deck, circuits_text()) == dco_range.count_devices(circuit, circuits_text())
    assert dco_range.count_devices("xa a b 0 rload\nr1 a 0 1k\n.control\nrusage all\nlet x = 1\n.endc\n",
                                   ".subckt rload a b c\nr1 a b 1k\nc1 b c 1f\n.ends rload") == 3
