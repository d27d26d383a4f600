import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import scipy.signal

from txpll import dsm, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

LOW_LIMIT = 2 << 13
HIGH_LIMIT = (14 << 13) - 1


def load_logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def icarus(folder, bench, plusargs, stimulus=None, parameters=None):
    """Compile rtl/*.sv with a bench from tests/cases and return its response lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = bench.stem
    options = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, *options, "-o", str(folder / "bench.vvp"),
         *map(str, RTL), str(bench)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    if stimulus is not None:
        (folder / "stimulus.hex").write_text("".join(f"{value:x}\n" for value in stimulus))
    ran = subprocess.run(["vvp", "-n", "bench.vvp", *[f"+{key}={value}" for key, value in plusargs.items()]],
                         cwd=folder, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    lines = (folder / "response.txt").read_text().splitlines()
    assert lines, "bench wrote nothing"
    return lines


# References of the filter and DWA

# Fine-gear gains and fall-back run of loop_filter
FINE_KP, FINE_KI = 864, 8
FALLBACK = 64


def filter_reference(early, preset, gains=((32768, 256), (2048, 128), (FINE_KP, FINE_KI)), run=3, middle=24,
                     fallback=FALLBACK, window=16, changes=5, start_fine=False):
    def clamp(value):
        return min(max(value, LOW_LIMIT), HIGH_LIMIT)

    swing = "1" * run + "0" * run, "0" * run + "1" * run
    integrator = preset << 6
    words, gears, unclamped = [], [], []
    gear = 2 if start_fine else 0
    dwell = same = 0
    for n, bit in enumerate(early):
        kp, ki = gains[gear]
        integrator = clamp(integrator - ki if bit else integrator + ki)
        words.append(clamp(integrator - kp if bit else integrator + kp) >> 6)
        unclamped.append(integrator - kp if bit else integrator + kp)
        gears.append(gear)
        crossing = n > 0 and early[n - 1] != bit
        same = 1 if n == 0 or crossing else min(same + 1, fallback)
        shifts = "".join(str(int(b)) for b in early[max(0, n + 1 - 2 * run):n + 1]) in swing
        recent = early[n + 1 - window:n + 1] if n + 1 >= window else None
        balanced = (recent is not None and window // 2 - 1 <= sum(recent) <= window // 2 + 1
                    and sum(a != b for a, b in zip(recent, recent[1:])) >= changes)
        dwell = dwell + 1 if gear == 1 else 0
        if gear == 2 and same == fallback:
            # the middle gear counts its own run from the next decision
            gear, same = 1, 0
        elif gear == 1 and same == fallback:
            gear = 0
        elif gear == 0 and shifts:
            gear = 1
        elif gear == 1 and crossing and balanced and dwell >= middle:
            # The fine gear starts from the mean of the window's words
            gear = 2
            integrator = clamp(sum(unclamped[-window:]) // window)
    return np.array(words), np.array(gears)


def dwa_reference(counts):
    pointer = 0
    selections = []
    for count in counts:
        selections.append(sum(1 << ((pointer + k) % 16) for k in range(count)))
        pointer = (pointer + count) % 16
    return selections


def loop_reference(early, integ_preset):
    words, _ = filter_reference(early, integ_preset)
    offsets = dsm.dsm3(words & 127, dsm.lfsr31(len(words)))
    counts = (words >> 7) + offsets
    return counts, dwa_reference(counts)


def run_dsm(folder, fractions, dither):
    stimulus = [(int(bit) << 7) | int(fraction) for fraction, bit in zip(fractions, dither)]
    lines = icarus(folder, CASES / "tb_dsm3.sv", {"cycles": len(stimulus)}, stimulus)
    return np.array([int(line) for line in lines])


# Dither source

def test_lfsr_period_31_and_never_zero(tmp_path):
    lines = icarus(tmp_path, CASES / "tb_lfsr31.sv", {"cycles": 200})
    states = [int(line.split()[0], 2) for line in lines]
    bits = [int(line.split()[1]) for line in lines]
    assert 0 not in states
    assert len(set(states[:31])) == 31
    assert states[31:] == states[:-31]
    assert bits == list(dsm.lfsr31(200))


# Modulator

DSM_CASES = {
    "half": (64, False),
    "half_dithered": (64, True),
    "low": (1, True),
    "high": (127, True),
    "spur_fraction": (51, True),
}


@pytest.mark.parametrize("name", DSM_CASES)
def test_dsm_matches_reference(tmp_path, name):
    fraction, dithered = DSM_CASES[name]
    cycles = 4000
    fractions = np.full(cycles, fraction)
    dither = dsm.lfsr31(cycles) if dithered else np.zeros(cycles, dtype=int)
    assert np.array_equal(run_dsm(tmp_path, fractions, dither), dsm.dsm3(fractions, dither))


def test_dsm_matches_reference_on_moving_input(tmp_path):
    rng = np.random.default_rng(11)
    fractions = np.concatenate([rng.integers(0, 128, 2000), np.arange(2000) % 128])
    dither = dsm.lfsr31(fractions.size)
    offsets = run_dsm(tmp_path, fractions, dither)
    assert np.array_equal(offsets, dsm.dsm3(fractions, dither))
    assert offsets.min() >= -2 and offsets.max() <= 3


def test_dsm_reference_realises_the_ntf_exactly():
    rng = np.random.default_rng(5)
    fractions = rng.integers(0, 128, 5000)
    dither = dsm.lfsr31(5000)
    quantiser_input = []
    offsets = dsm.dsm3(fractions, dither, trace=quantiser_input)
    error = offsets - np.array(quantiser_input)
    shaped = scipy.signal.lfilter(dsm.NTF_NUMERATOR, dsm.NTF_DENOMINATOR, error)
    assert np.max(np.abs(offsets - (fractions + dither) / 128 - shaped)) < 1e-9
    assert np.max(np.abs(error)) <= 0.5


@pytest.mark.parametrize("fraction", [1, 25, 64, 102, 127])
def test_dsm_mean_follows_input(tmp_path, fraction):
    cycles = 31 * 640
    fractions = np.full(cycles, fraction)
    offsets = run_dsm(tmp_path, fractions, dsm.lfsr31(cycles))
    assert abs(offsets.mean() - fraction / 128) < 1 / 128


@pytest.mark.parametrize("fraction", [51, 102])
def test_dsm_noise_falls_60_db_per_decade(tmp_path, fraction):
    cycles = 1 << 16
    fractions = np.full(cycles, fraction)
    dither = dsm.lfsr31(cycles)
    offsets = run_dsm(tmp_path, fractions, dither)
    slope = dsm.noise_slope(offsets - (fractions + dither) / 128)
    assert 56 < slope < 64


def test_dither_removes_eight_cycle_tone(tmp_path):
    cycles = 8 * 1024
    fractions = np.full(cycles, 64)
    plain = run_dsm(tmp_path / "plain", fractions, np.zeros(cycles, dtype=int))
    dithered = run_dsm(tmp_path / "dithered", fractions, dsm.lfsr31(cycles))
    tone = dsm.tone_level(plain, 8)
    assert tone > -20
    assert dsm.tone_level(dithered, 8) < tone - 20


# Spectral measurements on known signals

@pytest.mark.parametrize("order", [1, 2, 3])
def test_noise_slope_of_differenced_white_noise(order):
    noise = np.random.default_rng(order).standard_normal(1 << 16)
    assert dsm.noise_slope(np.diff(noise, order)) == pytest.approx(20 * order, abs=1.5)


@pytest.mark.parametrize("amplitude", [0.25, 0.5])
def test_tone_level_of_known_sine(amplitude):
    n = np.arange(8000)
    noise = 0.01 * np.random.default_rng(2).standard_normal(n.size)
    signal = 0.3 + amplitude * np.sin(2 * np.pi * n / 8 + 0.4) + noise
    assert dsm.tone_level(signal, 8) == pytest.approx(20 * np.log10(amplitude), abs=0.3)


@pytest.mark.parametrize("signal", [
    np.full(1 << 15, np.nan),
    np.ones(100),
    np.ones((2, 1 << 15)),
    np.ones(1 << 15),
])
def test_noise_slope_rejects_garbled_input(signal):
    with pytest.raises(dsm.MeasurementError):
        dsm.noise_slope(signal)


@pytest.mark.parametrize("signal, period", [
    (np.full(4000, np.inf), 8),
    (np.ones(20), 8),
    (np.ones(4000), 2.5),
    (np.ones(4000), 1),
])
def test_tone_level_rejects_garbled_input(signal, period):
    with pytest.raises(dsm.MeasurementError):
        dsm.tone_level(signal, period)


def test_reference_rejects_bad_codes():
    with pytest.raises(ValueError):
        dsm.dsm3([128])
    with pytest.raises(ValueError):
        dsm.dsm3([3, 4], [0, 2])
    with pytest.raises(ValueError):
        dsm.lfsr31(10, seed=0)


# Unit selection

@pytest.mark.parametrize("count", [1, 3, 5, 7, 11, 16])
def test_dwa_uses_units_equally_at_fixed_count(tmp_path, count):
    cycles = 16 * 40
    lines = icarus(tmp_path, CASES / "tb_dwa.sv", {"cycles": cycles}, [count] * cycles)
    selections = [int(line, 2) for line in lines[1:]]
    assert selections == dwa_reference([count] * cycles)
    assert all(bin(value).count("1") == count for value in selections)
    usage = np.array([[value >> unit & 1 for unit in range(16)] for value in selections]).sum(axis=0)
    assert np.all(usage == count * cycles // 16)


def test_dwa_follows_random_counts(tmp_path):
    counts = list(np.random.default_rng(4).integers(0, 17, 3000))
    lines = icarus(tmp_path, CASES / "tb_dwa.sv", {"cycles": len(counts)}, counts)
    selections = [int(line, 2) for line in lines[1:]]
    assert [bin(value).count("1") for value in selections] == counts
    assert selections == dwa_reference(counts)
    usage = np.array([[value >> unit & 1 for unit in range(16)] for value in selections]).sum(axis=0)
    assert usage.max() - usage.min() <= 1


# Loop filter

def run_filter(folder, early, preset, parameters=None, plusargs=None):
    lines = icarus(folder, CASES / "tb_loop_filter.sv", {"cycles": len(early), "preset": preset, **(plusargs or {})},
                   [int(bit) for bit in early], parameters)
    words = np.array([int(line.split()[0]) for line in lines])
    gears = np.array([int(line.split()[1]) for line in lines])
    acquiring = np.array([int(line.split()[2]) for line in lines])
    assert np.array_equal(acquiring, gears == 0)
    return words, gears


def test_filter_signs_and_gains(tmp_path):
    preset = 8 << 7
    # Two late decisions after eight early ones are not yet a swing
    early = [1] * 8 + [0] * 2
    words, _ = run_filter(tmp_path, early, preset)

    # Early lowers the word by KP at once and by KI every cycle
    assert words[0] == preset - (32768 + 256) // 64
    assert np.all(np.diff(words[:8]) == -256 // 64)

    # Late reverses the proportional step
    assert words[8] - words[7] == (2 * 32768 + 256) // 64
    assert np.all(np.diff(words[8:]) == 256 // 64)
    assert np.array_equal(words, filter_reference(early, preset)[0])


@pytest.mark.parametrize("lead", [3, 10, 47])
def test_filter_gears_step_on_a_swing_and_a_later_crossing(tmp_path, lead):
    preset = 8 << 7
    early = [0] * lead + [1] * 3 + [1, 1, 0, 0] * 12 + [1, 0] * 20
    words, gears = run_filter(tmp_path, early, preset)
    middle = lead + 3
    # 24 cycles in the middle gear, then the next sign change
    fine = middle + 25
    assert np.all(gears[:middle] == 0) and np.all(gears[middle:fine] == 1) and np.all(gears[fine:] == 2)

    # A sign change swings the word by 2 KP + KI, which is 66 LSB of the word in
    # the middle gear and 27 or 28 in the fine gear, and a repeat moves it by KI
    # (2 LSB in the middle gear, 0 or 1 in the fine one)
    swing = np.abs(np.diff(words))
    assert words[0] == (8 << 7) + (32768 + 256) // 64
    assert np.all(swing[:lead - 1] == 256 // 64)
    assert set(swing[middle + 1:fine - 1]) == {2, 66}
    fine_swing = (2 * FINE_KP + FINE_KI) // 64
    assert {fine_swing} <= set(swing[fine + 1:]) <= {0, 1, fine_swing, fine_swing + 1}
    assert np.array_equal(words, filter_reference(early, preset)[0])
    assert np.array_equal(gears, filter_reference(early, preset)[1])


def test_filter_gear_holds_through_alternation_and_short_runs(tmp_path):
    early = [1, 0] * 20 + [1, 1, 0, 0] * 10 + [1] * 2 + [0] * 5
    words, gears = run_filter(tmp_path, early, 8 << 7)
    assert np.all(gears == 0)
    assert np.array_equal(words, filter_reference(early, 8 << 7)[0])


def test_filter_gear_ignores_the_history_before_release(tmp_path):
    # The cleared history and three early decisions would read as a swing
    early = [1] * 8 + [0] * 2
    words, gears = run_filter(tmp_path, early, 8 << 7)
    assert np.all(gears == 0)
    assert np.array_equal(words, filter_reference(early, 8 << 7)[0])


def test_filter_middle_gear_waits_for_balance(tmp_path):
    # Three early decisions to one late one leave the middle gear in place
    early = [0] * 3 + [1] * 3 + [1, 1, 1, 0] * 20 + [1, 0] * 12
    _, gears = run_filter(tmp_path, early, 8 << 7)
    assert np.all(gears[6:86] == 1) and gears[-1] == 2
    assert np.array_equal(gears, filter_reference(early, 8 << 7)[1])


def test_filter_middle_gear_waits_through_a_slow_swing(tmp_path):
    # Balanced windows of long runs change sign too seldom for the fine gear
    early = [0] * 3 + [1] * 3 + ([1] * 8 + [0] * 8) * 3 + [1, 0] * 10
    words, gears = run_filter(tmp_path, early, 8 << 7)
    assert np.all(gears[6:54] == 1) and gears[-1] == 2
    assert np.array_equal(gears, filter_reference(early, 8 << 7)[1])
    assert np.array_equal(words, filter_reference(early, 8 << 7)[0])


@pytest.mark.parametrize("settle", [False, True])
def test_filter_gear_falls_back_on_a_long_run(tmp_path, settle):
    early = [0] * 3 + [1] * 3 + [0, 1] * (20 if settle else 10) + [1] * (FALLBACK + 8) + [0] * 3 + [1] * 3
    words, gears = run_filter(tmp_path, early, 8 << 7)
    # The run of ones starts with the last one of the alternation, and its
    # 64th decision ends the gear. The middle gear falls back to acquisition,
    # and the swing at the end restarts it; the fine gear falls back to the
    # middle gear, which the rest of the run does not move
    start = 6 + (40 if settle else 20) - 1
    if settle:
        assert gears[start + FALLBACK - 1] == 2 and np.all(gears[start + FALLBACK:] == 1)
    else:
        assert gears[start + FALLBACK - 1] == 1 and np.all(gears[start + FALLBACK:start + FALLBACK + 12] == 0)
        assert np.all(gears[-3:] == 1)
    assert np.array_equal(gears, filter_reference(early, 8 << 7)[1])
    assert np.array_equal(words, filter_reference(early, 8 << 7)[0])


def test_filter_middle_gear_counts_its_own_run_after_the_fine_gear(tmp_path):
    # 64 equal decisions end the fine gear and 64 more the middle gear
    early = [0] * 3 + [1] * 3 + [0, 1] * 20 + [1] * (2 * FALLBACK + 6)
    words, gears = run_filter(tmp_path, early, 8 << 7)
    start = 6 + 40 - 1
    assert gears[start + FALLBACK - 1] == 2 and np.all(gears[start + FALLBACK:start + 2 * FALLBACK] == 1)
    assert np.all(gears[start + 2 * FALLBACK:] == 0)
    assert np.array_equal(gears, filter_reference(early, 8 << 7)[1])
    assert np.array_equal(words, filter_reference(early, 8 << 7)[0])


def test_filter_starts_in_the_fine_gear(tmp_path):
    preset = 7 << 7 | 77
    early = [1, 0] * 20 + [0] * (FALLBACK + 8)
    words, gears = run_filter(tmp_path, early, preset, plusargs={"start_fine": 1})
    # The first word already takes the fine gains, and the run of zeros from
    # the last decision of the alternation ends the fine gear
    assert words[0] == ((preset << 6) - FINE_KI - FINE_KP) >> 6
    assert np.all(gears[:39 + FALLBACK] == 2) and np.all(gears[39 + FALLBACK:] == 1)
    reference = filter_reference(early, preset, start_fine=True)
    assert np.array_equal(words, reference[0]) and np.array_equal(gears, reference[1])


def test_filter_clamps(tmp_path):
    low, _ = run_filter(tmp_path / "low", [1] * 300, 0)
    high, _ = run_filter(tmp_path / "high", [0] * 300, 2047)
    assert low.min() == LOW_LIMIT >> 6 and np.all(low[200:] == LOW_LIMIT >> 6)
    assert high.max() == HIGH_LIMIT >> 6 and np.all(high[200:] == HIGH_LIMIT >> 6)
    assert np.array_equal(low, filter_reference([1] * 300, 0)[0])


def test_filter_random_early(tmp_path):
    early = list(np.random.default_rng(8).integers(0, 2, 2000))
    words, _ = run_filter(tmp_path, early, 1000)
    assert np.array_equal(words, filter_reference(early, 1000)[0])


def test_clamp_keeps_count_within_bank():
    # Worst tuning words at both clamps, dithered and not
    for word in (LOW_LIMIT >> 6, HIGH_LIMIT >> 6):
        rng = np.random.default_rng(word)
        fractions = np.concatenate([np.full(4000, word & 127), rng.integers(0, 128, 20000)])
        for dither in (np.zeros(fractions.size, dtype=int), dsm.lfsr31(fractions.size)):
            counts = (word >> 7) + dsm.dsm3(fractions, dither)
            assert counts.min() >= 0 and counts.max() <= 16


# Band search

def run_search(folder, rate, target, phase):
    lines = icarus(folder, CASES / "tb_band_search.sv",
                   {"rate": round(rate * 1000), "target": round(target * 1000), "phase": round(phase * 1000)})
    code, lsb_rate, span, fail = (int(field) for field in lines[0].split())
    return code, lsb_rate / 16, span, fail


@pytest.mark.parametrize("rate", [3.0, 4.4, 6.0])
@pytest.mark.parametrize("phase", [0.0, 0.5])
def test_search_measures_counts_per_lsb(tmp_path, rate, phase):
    # From code 256 the sign decisions leave this target six to eight LSBs
    # away, so the first read moves far enough to measure the rate
    code, measured, span, fail = run_search(tmp_path, rate, 262.1, phase)
    assert not fail and code == 262
    assert span >= 3
    assert abs(measured - rate) <= 5 / span + 1 / 16


@pytest.mark.parametrize("rate, target", [(3.0, 60.2), (6.0, 301.7), (4.4, 255.5)])
def test_search_gives_nominal_rate_after_a_short_move(tmp_path, rate, target):
    code, measured, span, fail = run_search(tmp_path, rate, target, 0.0)
    assert not fail and abs(code - target) <= 1
    assert span < 3 and measured == 4


# Loop top

def test_loop_latency_and_outputs(tmp_path):
    early = list(np.random.default_rng(21).integers(0, 2, 400))
    coarse_preset, integ_preset = 301, 9 << 7 | 40
    lines = icarus(tmp_path, CASES / "tb_txpll_loop.sv",
                   {"cycles": len(early), "coarse": coarse_preset, "integ": integ_preset}, early)
    records = [line.split() for line in lines]
    active = [int(record[0]) for record in records]
    coarse = [int(record[2]) for record in records]
    f_sel = [int(record[3], 2) for record in records]
    first = active.index(1)
    assert 0 < first < 5 and all(active[first:])
    assert all(value == coarse_preset for value in coarse)

    # Presets until the first active edge, then early from cycle k lands at edge k + 1
    assert all(value == (1 << (integ_preset >> 7)) - 1 for value in f_sel[:first + 1])
    counts, selections = loop_reference(early[first:-1], integ_preset)
    assert [bin(value).count("1") for value in f_sel[first + 1:]] == list(counts)
    assert f_sel[first + 1:] == selections


# Reset

def test_reset_leaves_no_unknown_outputs(tmp_path):
    bench = load_logic_bench()
    for seed in (11, 12):
        unknowns, checked = bench.run_reset_test(tmp_path / str(seed), seed, cycles=200)
        assert unknowns == 0 and checked > 400


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    bench = load_logic_bench()
    sources = []
    for source in RTL:
        text = source.read_text()
        if source.name == "dsm3.sv":
            text, replaced = re.subn(r"stage1(\s*)<= '0;", r"stage1\1<= stage1;", text)
            assert replaced == 1
        copy = tmp_path / source.name
        copy.write_text(text)
        sources.append(copy)
    # The sequencer releases the loop about 60 reference cycles after enable
    unknowns, _ = bench.run_reset_test(tmp_path / "run", 1, cycles=120, sources=sources)
    assert unknowns > 0


def test_logic_bench_fails_on_broken_source(tmp_path):
    bench = load_logic_bench()
    broken = tmp_path / "broken.sv"
    broken.write_text("module txpll_loop(; endmodule\n")
    with pytest.raises(bench.BenchError):
        bench.run_reset_test(tmp_path / "run", 1, sources=[broken])


# d_cosim library in ngspice

RESET_RELEASE = 36e-9
SMOKE_COARSE = 357
SMOKE_INTEG = 1344


def test_cosim_library_in_ngspice(tmp_path):
    build = tmp_path / "cosim"
    made = subprocess.run(["make", "-f", "rtl/rtl.mk", "cosim", f"COSIM_DIR={build}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    shutil.copy(build / "txpll_cosim.so", tmp_path)
    shutil.copy(CASES / "cosim_smoke.sp", tmp_path)
    ran = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0, log[-2000:]
    assert "d_cosim failed" not in log and "Cannot open" not in log

    data = np.loadtxt(tmp_path / "cosim_smoke.txt")
    time, clock = data[:, 0], data[:, 1]
    outputs = data[:, 3:53:2]
    gear = data[:, 53]
    assert outputs.shape[1] == 25 and data.shape[1] == 54

    # Sample mid-cycle; the outputs are complements
    edges = measure.crossings(time, clock, 0.9, "rise")
    samples = np.searchsorted(time, edges[:-1] + 5e-9)
    bits = (outputs[samples] < 0.9).astype(int)
    weights = 1 << np.arange(8, -1, -1)
    coarse = bits[:, :9] @ weights
    units = bits[:, 9:].sum(axis=1)
    assert np.all(coarse == SMOKE_COARSE)

    # Third edge after release is the first active one
    first = int(np.searchsorted(edges, RESET_RELEASE)) + 2
    assert np.all(units[:first] == SMOKE_INTEG >> 7)
    counts, selections = loop_reference([1] * (len(samples) - first), SMOKE_INTEG)
    f_sel = bits[:, 9:] @ (1 << np.arange(15, -1, -1))
    assert list(f_sel[first:]) == selections

    # Early held high keeps the word at least KP below the preset
    assert units[first:].mean() < SMOKE_INTEG / 128 - 0.25

    # With no swing of the detector the gear never leaves acquisition
    assert np.all(gear[time > edges[1]] < 0.9)

    # Started in the fine gear, the same run of early decisions sends it back
    # once the run reaches the fall-back length of 64
    deck = (CASES / "cosim_smoke.sp").read_text()
    deck = deck.replace("acosim [logic_low", "acosim [logic_high", 1).replace("cosim_smoke.txt", "cosim_fine.txt")
    deck = deck.replace("tran 20p 602n", "tran 20p 902n")
    (tmp_path / "cosim_fine.sp").write_text(deck)
    ran = subprocess.run(["ngspice", "-b", "cosim_fine.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 0, (ran.stdout + ran.stderr)[-2000:]
    data = np.loadtxt(tmp_path / "cosim_fine.txt")
    gear_time, gear = data[:, 0], data[:, 53]
    after_release = gear_time > RESET_RELEASE + 30e-9
    assert np.any(gear[after_release] > 0.9)
    assert gear[-1] < 0.9

    # Output changes about 1.5 ns after the clock edge
    settled = time > edges[0]
    delays = []
    for column in outputs[settled].T:
        for edge in ("rise", "fall"):
            for change in measure.crossings(time[settled], column, 0.9, edge):
                delays.append(change - edges[np.searchsorted(edges, change) - 1])
    assert len(delays) > 50
    assert 1.45e-9 < min(delays) and max(delays) < 1.65e-9
