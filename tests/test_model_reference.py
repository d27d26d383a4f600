import subprocess
from pathlib import Path

import numpy as np
import pytest

from txpll import dsm
from txpll.loop_reference import HIGH_LIMIT, LOW_LIMIT, Dwa, Gains, LoopFilter, LoopLogic, SwingGear

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def simulate_rtl(folder, bench, stimulus, plusargs, parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    top = bench.stem
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    build = subprocess.run(["iverilog", "-g2012", "-s", top, *overrides, "-o", "bench.vvp", *map(str, RTL), str(bench)],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    (folder / "stimulus.hex").write_text("".join(f"{int(value):x}\n" for value in stimulus))
    ran = subprocess.run(["vvp", "-n", "bench.vvp", *[f"+{key}={value}" for key, value in plusargs.items()]],
                         cwd=folder, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    lines = (folder / "response.txt").read_text().split("\n")
    return [line.split() for line in lines if line.strip()]


# Whole loop logic against txpll_loop

@pytest.mark.parametrize("seed, coarse, integ", [(3, 301, 9 << 7 | 40), (4, 17, 4 << 7 | 127), (5, 500, 12 << 7 | 1)])
def test_reference_is_cycle_exact_to_txpll_loop(tmp_path, seed, coarse, integ):
    rng = np.random.default_rng(seed)
    # Runs of one sign reach the clamps; alternation shows the limit cycle
    early = np.concatenate([rng.integers(0, 2, 300), np.ones(150, int), np.zeros(250, int), np.tile([0, 1], 100)])
    records = simulate_rtl(tmp_path, CASES / "tb_txpll_loop.sv", early,
                           {"cycles": early.size, "coarse": coarse, "integ": integ})
    assert len(records) == early.size

    logic = LoopLogic(coarse, integ)
    seen = 0
    for n, record in enumerate(records):
        # The edge of record n samples the early that the bench set after edge n - 1
        sampled = int(early[n - 1]) if n > 0 else 0
        logic.clock(sampled)
        assert int(record[0]) == logic.active, f"reset at edge {n}"
        assert int(record[2]) == logic.coarse, f"coarse at edge {n}"
        assert int(record[3], 2) == logic.f_sel, f"f_sel at edge {n}"
        seen += logic.running
    assert seen == early.size - 2


def test_reference_filter_follows_the_gear_rule(tmp_path):
    early = np.concatenate([np.tile([1, 1, 0], 20), [0, 0, 1, 1, 1], np.tile([1, 1, 0, 0], 10), [1] * 40,
                            np.tile([1, 1, 0], 20)])
    for run in (2, 3):
        records = simulate_rtl(tmp_path / str(run), CASES / "tb_loop_filter.sv", early,
                               {"cycles": early.size, "preset": 8 << 7}, {"GEAR_RUN": run})
        reference = LoopFilter(Gains(gear_run=run))
        gears = []
        for bit, record in zip(early, records):
            gears.append(reference.gear.level)
            assert int(record[1]) == gears[-1]
            assert int(record[2]) == reference.acquiring
            assert int(record[0]) == reference.clock(int(bit), 8 << 7)
        assert set(gears) == {0, 1, 2}


def test_reference_dwa_matches_rtl(tmp_path):
    counts = np.random.default_rng(9).integers(0, 17, 500)
    records = simulate_rtl(tmp_path, CASES / "tb_dwa.sv", counts, {"cycles": counts.size})
    reference = Dwa()
    expected = [reference.clock(int(count)) for count in counts]
    assert [int(record[0], 2) for record in records[1:]] == expected


# Reference alone

def test_filter_gear_and_clamps_by_hand():
    early_filter = LoopFilter(Gains(gear_run=1, middle_cycles=1, balance_window=2, balance_changes=1))
    assert early_filter.clock(1, 8 << 7) == (8 << 7) - (32768 + 256) // 64
    assert early_filter.clock(0, 8 << 7) == (8 << 7) + 32768 // 64
    assert early_filter.gear.level == 1
    assert early_filter.clock(1, 8 << 7) == ((8 << 13) - 128 - 2048) >> 6
    assert early_filter.fine_gear
    # The fine gear starts from the mean of the window's two words at the middle
    # gains: (8 << 13) - 128 - 2048 now, (8 << 13) + 2048 the cycle before
    assert early_filter.integrator == (8 << 13) - 64
    assert early_filter.clock(0, 8 << 7) == ((8 << 13) - 64 + Gains().ki_fine + Gains().kp_fine) >> 6

    low = LoopFilter()
    assert min(low.clock(1, 0) for _ in range(400)) == LOW_LIMIT >> 6
    high = LoopFilter()
    assert max(high.clock(0, 2047) for _ in range(400)) == HIGH_LIMIT >> 6


def test_gear_steps_on_a_swing_and_a_later_crossing():
    gear = SwingGear(3, 4, 32, window=4, changes=1)
    levels = []
    for bit in [1, 1, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1]:
        levels.append(gear.level)
        gear.clock(bit)
    assert levels == [0] * 10 + [1] * 4 + [2]


def test_gear_waits_for_balance_in_the_middle_gear():
    gear = SwingGear(3, 4, 32)
    for bit in [1, 1, 1, 0, 0, 0] + [1, 1, 1, 0] * 10:
        gear.clock(bit)
    assert gear.level == 1
    for bit in [1, 0] * 8:
        gear.clock(bit)
    assert gear.level == 2


def test_middle_gear_waits_through_a_slow_swing():
    # Eight early then eight late decisions are balanced but change sign once,
    # which is the phase still swinging through the detector
    gear = SwingGear(3, 4, 32)
    for bit in [1, 1, 1, 0, 0, 0] + [1] * 8 + [0] * 8 + [1]:
        gear.clock(bit)
    assert gear.level == 1
    for bit in [0, 1] * 8:
        gear.clock(bit)
    assert gear.level == 2


def test_gear_holds_through_alternation():
    gear = SwingGear(3, 24, 32)
    for bit in [1, 0] * 50 + [1, 1, 0, 0] * 20:
        gear.clock(bit)
    assert gear.level == 0


def test_gear_falls_back_after_a_long_run():
    # The 32nd equal decision takes the middle gear to acquisition, and the
    # fine gear to the middle gear, which counts 32 of its own from there
    for middle_cycles in (1, 100):
        gear = SwingGear(3, middle_cycles, 32, window=6, changes=1)
        for bit in [1, 1, 1, 0, 0, 0, 1]:
            gear.clock(bit)
        assert gear.level == (2 if middle_cycles == 1 else 1)
        for _ in range(30):
            gear.clock(1)
        assert gear.level > 0
        gear.clock(1)
        assert gear.level == (1 if middle_cycles == 1 else 0)
        if middle_cycles == 1:
            for _ in range(31):
                gear.clock(1)
            assert gear.level == 1
            gear.clock(1)
            assert gear.level == 0


def test_gear_starts_fine_when_asked():
    gear = SwingGear(3, 24, 32, start_fine=True)
    assert gear.fine
    for bit in [1, 0] * 20:
        gear.clock(bit)
    assert gear.fine
    gear.reset()
    assert gear.fine and SwingGear(3, 24, 32).level == 0


def test_counts_follow_the_word_on_average():
    logic = LoopLogic(0, 7 << 7 | 51)
    counts = []
    # After the reset synchroniser a swing and 24 cycles put the filter in the
    # fine gear. It starts from the middle gear's mean word, which alternation
    # leaves KI / 2 (64 LSB) above the integrator after the early decision that
    # ends the window, and its own alternation moves that by under a
    # thousandth of a unit
    early = [1] * 5 + [0] * 3 + [n % 2 for n in range(31 * 200)]
    for bit in early:
        logic.clock(bit)
        if logic.count is not None:
            counts.append(logic.count)
    counts = np.array(counts[1000:])
    assert logic.filter.fine_gear
    assert counts.min() >= 0 and counts.max() <= 16
    assert abs(counts.mean() - (7 + 51 / 128 + 64 / 8192)) < 0.01


def test_without_dither_the_modulator_matches_dsm3():
    logic = LoopLogic(0, 7 << 7 | 64, gains=Gains(0, 0, 0, 0, 0), dither=False)
    offsets = []
    for _ in range(200):
        logic.clock(0)
        if logic.count is not None:
            offsets.append(logic.count - 7)
    assert np.array_equal(offsets, dsm.dsm3(np.full(len(offsets), 64)))
