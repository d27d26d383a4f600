"""The register bus as the whole-logic bench drives and reads it."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from txpll import registers
from txpll.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9


def test_status_fields():
    # lock, holdover, state 8 (locked), one move, after one search
    status = registers.Status.from_word(0b001_01_1000_1001)
    assert status.lock and status.holdover and not status.cal_fail and not status.clock_dead
    assert status.state_name == "locked" and status.moves == 1 and status.searches == 1
    # clock_dead and cal_fail alone, state 1, searches saturated at 7
    status = registers.Status.from_word(0b111_00_0001_0110)
    assert not status.lock and status.cal_fail and status.clock_dead and status.state_name == "bias"
    assert status.moves == 0 and status.searches == 7


@pytest.mark.parametrize("word", [1 << 13, 0x8000, 9 << 4, 15 << 4, -1, 1 << 16])
def test_status_rejects_garbled_words(word):
    with pytest.raises(MeasurementError):
        registers.Status.from_word(word)


def test_bus_levels_hold_from_a_quarter_cycle_before_each_edge():
    plan = [(2, registers.INTEG_PRESET, 1, 0b101), (4, registers.STATUS, 0, 0)]
    levels = registers.bus_levels(plan, 3e-9, PERIOD, 10)
    expected = {"addr0": [0, 0, 1], "addr1": [0, 1, 1], "write": [0, 1, 0], "data0": [0, 1, 0],
                "data1": [0, 0, 0], "data2": [0, 1, 0]}
    for name, steps in expected.items():
        assert [level for _, level in levels[name]] == steps
        assert np.allclose([time for time, _ in levels[name]], [0.0, 20.5e-9, 40.5e-9], rtol=0, atol=1e-15)
    assert len(levels) == 3 + 1 + 16


@pytest.mark.parametrize("plan", [[(3, 0, 1, 1), (3, 1, 1, 2)], [(12, 0, 0, 0)], [(2, 8, 0, 0)],
                                  [(2, 0, 1, 1 << 16)]])
def test_bus_levels_reject_bad_plans(plan):
    with pytest.raises(ValueError):
        registers.bus_levels(plan, 3e-9, PERIOD, 10)


def test_bus_levels_reject_an_entry_before_the_run():
    # A quarter period before an edge at 2 ns lies before time 0
    with pytest.raises(ValueError):
        registers.bus_levels([(0, 0, 1, 1)], 2e-9, PERIOD, 10)


def test_pwl_changes_only_where_the_level_does():
    text = registers.pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.8)
    assert text == "pwl(0 0 1e-09 0 1.05e-09 1.8 3e-09 1.8 3.05e-09 0)"


def square_bits(words, edges, vdd, time):
    """Data lines that take each word 1 ns after its edge."""
    bits = []
    for bit in range(16):
        wave = np.zeros(time.size)
        for edge, word in zip(edges, words):
            wave[time >= edge + 1e-9] = vdd * ((word >> bit) & 1)
        bits.append(wave)
    return bits


def test_read_words_gives_the_words_lsb_first():
    time = np.arange(0, 60e-9, 0.05e-9)
    edges = np.array([3e-9, 13e-9, 23e-9, 33e-9])
    words = [0x0001, 0x8000, 0x1234, 0xFFFE]
    read = registers.read_words(time, square_bits(words, edges, 1.8, time), 1.8, edges)
    assert list(read) == words


def test_read_words_rejects_a_line_between_the_rails():
    time = np.arange(0, 40e-9, 0.05e-9)
    edges = np.array([3e-9, 13e-9])
    bits = square_bits([0, 0], edges, 1.8, time)
    bits[5][:] = 0.9
    with pytest.raises(MeasurementError):
        registers.read_words(time, bits, 1.8, edges)


def test_read_words_rejects_missing_lines_and_late_edges():
    time = np.arange(0, 40e-9, 0.05e-9)
    edges = np.array([3e-9, 13e-9])
    bits = square_bits([0, 0], edges, 1.8, time)
    with pytest.raises(MeasurementError):
        registers.read_words(time, bits[:15], 1.8, edges)
    with pytest.raises(MeasurementError):
        registers.read_words(time, bits, 1.8, np.array([3e-9, 38e-9]))


def test_whole_logic_in_ngspice_shows_the_reset_codes(tmp_path):
    made = subprocess.run(["make", "-f", "rtl/rtl.mk", "cosim_top", f"COSIM_TOP_DIR={tmp_path}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    shutil.copy(ROOT / "tests/cases/cosim_top_smoke.sp", tmp_path)
    ran = subprocess.run(["ngspice", "-b", "cosim_top_smoke.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0 and "d_cosim failed" not in log and "Cannot open" not in log, log[-2000:]
    data = np.loadtxt(tmp_path / "cosim_top_smoke.txt")
    assert data.shape[1] == 2 * 45
    # Read at 40 ns, long after the library's first answer
    row = data[np.searchsorted(data[:, 0], 40e-9), 1::2] > 0.9
    coarse = sum(int(not bit) << (8 - index) for index, bit in enumerate(row[:9]))
    f_sel = sum(int(not bit) << (15 - index) for index, bit in enumerate(row[9:25]))
    assert coarse == 256 and f_sel == 0x00FF
    # arm low (its complement high), lock, enables and the bus all low
    assert row[25] and not row[26:].any()
