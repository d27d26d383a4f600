import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/logic"))

import analog  # noqa: E402
from txpll.tank import TankParameters  # noqa: E402

TANK = TankParameters.load(ROOT / "tests/cases/tank_tt.json")
CODE = 195
UNITS = np.array([1] * 6 + [0] * 10)


def load_logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_at(frequency, **options):
    """Model with the DCO running at exactly frequency."""
    loop = analog.AnalogLoop(TANK, **options)
    loop.set_coarse(CODE)
    loop.units = UNITS.copy()
    needed = 1.0 / ((2 * math.pi * frequency) ** 2 * TANK.inductance)
    loop.fixed_shift = needed - TANK.capacitance(CODE, UNITS)
    loop.set_dco(True)
    return loop


def run(loop, stop, arm_edges=()):
    """Events up to stop; arm is high from the first to the last REF edge in arm_edges."""
    events = {"ref_rise": [], "ckv_rise": [], "word": []}
    while loop.next_event()[0] <= stop:
        moment, kind, value = loop.take()
        if kind in events:
            events[kind].append(value if kind == "word" else moment)
        if kind == "outputs":
            edge = len(events["ref_rise"])
            loop.set_arm(bool(arm_edges) and arm_edges[0] <= edge <= arm_edges[-1])
    return events


# DCO and divider

@pytest.mark.parametrize("frequency", [3.1e9, 3.2e9, 3.3e9])
def test_ckv32_period_is_32_dco_cycles(frequency):
    loop = model_at(frequency)
    assert loop.frequency() == pytest.approx(frequency, rel=1e-9)
    edges = np.array(run(loop, 200e-9)["ckv_rise"])
    assert np.allclose(np.diff(edges), 32 / frequency, rtol=1e-9)


@pytest.mark.parametrize("frequency, count", [(3.1e9, 31), (3.2e9, 32), (3.3e9, 33)])
def test_snapshot_words_count_dco_cycles(frequency, count):
    words = run(model_at(frequency), 300e-9)["word"]
    counts = [32 + (b - a + 16) % 32 - 16 for a, b in zip(words, words[1:])]
    assert len(counts) > 20 and set(counts) == {count}


def test_word_jitter_alternates_31_and_33():
    loop = model_at(3.2e9)
    loop.word_jitter = True
    words = run(loop, 300e-9)["word"]
    counts = [32 + (b - a + 16) % 32 - 16 for a, b in zip(words, words[1:])]
    assert set(counts[:2]) == {31, 33} and sum(counts[:20]) == 640


def test_stopped_divider_freezes_word_and_clock():
    loop = model_at(3.2e9)
    run(loop, 100e-9)
    loop.divider_stopped = True
    events = run(loop, 300e-9)
    assert events["ckv_rise"] == [] or max(events["ckv_rise"]) < 101e-9
    assert len(set(events["word"][1:])) == 1


def test_dco_off_stops_ckv32():
    loop = model_at(3.2e9)
    loop.set_dco(False)
    assert run(loop, 200e-9)["ckv_rise"] == []


# Restart

def test_restart_puts_ckv32_one_ripple_after_ref():
    loop = model_at(3.2e9, ripple=0.3e-9)
    events = run(loop, 400e-9, arm_edges=(5, 6, 7))
    references = np.array(events["ref_rise"])
    edges = np.array(events["ckv_rise"])

    # The park lets go on the third DCO edge after REF, so q4 rises 32 DCO
    # cycles after the last cycle boundary before that REF edge
    for edge in edges[edges > references[9]]:
        late = edge - references[np.searchsorted(references, edge) - 1]
        assert 0.3e-9 - 1 / 3.2e9 < late <= 0.3e-9 + 1e-15


def test_restart_needs_arm():
    loop = model_at(3.2e9, ripple=0.3e-9)
    edges = np.array(run(loop, 400e-9)["ckv_rise"])
    references = np.array(run(model_at(3.2e9), 400e-9)["ref_rise"])
    lateness = [edge - references[np.searchsorted(references, edge) - 1] for edge in edges[5:]]
    assert max(lateness) > 1e-9


# Phase detector

def test_early_when_ref_leads_by_more_than_the_offset():
    loop = analog.AnalogLoop(TANK, pd_offset=20e-12, ref_start=5e-9)
    assert loop.early(5e-9 + 30e-12) == 1
    assert loop.early(5e-9 + 10e-12) == 0
    assert loop.early(5e-9 - 10e-12 + analog.REFERENCE_PERIOD) == 0
    assert loop.early(5e-9 + 4e-9) == 1


def test_reference_phase_step_moves_the_later_edges():
    loop = model_at(3.2e9)
    before = run(loop, 46e-9)["ref_rise"]
    loop.step_reference(delay=100e-12)
    after = run(loop, 120e-9)["ref_rise"]
    assert after[0] == pytest.approx(before[-1] + 10e-9 + 100e-12, abs=1e-15)
    assert np.allclose(np.diff(after), 10e-9, rtol=0, atol=1e-15)

    # The PD still sees the edge before the step high, and the next one late
    assert loop.early(47e-9) == 1 and loop.early(53e-9) == 0
    assert loop.early(55.05e-9) == 0 and loop.early(55.15e-9) == 1


def test_reference_frequency_step_changes_the_period():
    loop = model_at(3.2e9)
    before = run(loop, 46e-9)["ref_rise"]
    period = 10e-9 / (1 + 20e-6)
    loop.step_reference(period=period)
    after = run(loop, 2e-6)["ref_rise"]
    assert after[0] == pytest.approx(before[-1] + 10e-9, abs=1e-15)
    assert np.allclose(np.diff(after), period, rtol=1e-9)
    assert np.mean(np.diff(after)) < 10e-9 * (1 - 19e-6)


def test_reference_step_into_the_past_is_refused():
    loop = model_at(3.2e9)
    run(loop, 46e-9)
    with pytest.raises(analog.ModelError):
        loop.step_reference(delay=-10.5e-9)


def test_stopped_reference_holds_its_level():
    loop = analog.AnalogLoop(TANK, ref_start=5e-9)
    loop.stop_reference()
    assert loop.early(7e-9) == loop.ref_level == 0


# Band helpers

def test_fine_code_for_recovers_the_code():
    # The first units are about 1 % above the mean unit that the helper uses
    frequency = TANK.frequency(CODE, UNITS)
    assert analog.fine_code_for(TANK, CODE, frequency) == pytest.approx(6, abs=0.1)

    # A higher coarse code is a lower frequency, so it needs about four units less
    assert analog.fine_code_for(TANK, CODE + 1, frequency) == pytest.approx(6 - 4.35, abs=0.2)


def test_best_band_is_nearest_the_middle():
    frequency = TANK.frequency(CODE, np.array([1] * 8 + [0] * 8))
    best = analog.best_band(TANK, frequency, middle=8)
    assert best == CODE
    assert analog.best_band(TANK, frequency, middle=8 + 4.35) == CODE - 1
    assert analog.best_band(TANK, frequency, middle=8 - 4.35) == CODE + 1


def test_bad_codes_are_refused():
    loop = analog.AnalogLoop(TANK)
    with pytest.raises(analog.ModelError):
        loop.set_coarse(512)
    with pytest.raises(analog.ModelError):
        loop.advance(-1e-9)


def test_no_event_left_is_an_error():
    loop = analog.AnalogLoop(TANK)
    loop.stop_reference()
    with pytest.raises(analog.ModelError):
        loop.take()


# Bench plumbing

def test_case_names_takes_only_cocotb_tests(tmp_path):
    bench = load_logic_bench()
    source = tmp_path / "cases.py"
    source.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def second(dut):\n    pass\n")
    assert bench.case_names(source) == ["first", "second"]
    source.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(bench.BenchError):
        bench.case_names(source)


def test_case_names_of_the_bench():
    names = load_logic_bench().case_names()
    for name in ("cold_start_tt", "calibration_fails", "equal_clocks_aperture", "stopped_reference",
                 "stopped_divider", "counts_31_33", "band_edges", "confirmation_landings",
                 "reference_phase_step_5ps", "reference_phase_step_20ps", "reference_phase_step_60ps",
                 "reference_phase_step_100ps", "reference_phase_jump_1ns", "reference_frequency_step_20ppm",
                 "reference_gap_first_read", "reference_gap_last_read", "reference_gap_confirmation",
                 "reference_gaps_through_start_up",
                 "reference_short_gaps_and_jumps", "frequency_ramp", "reset_mid_run", "register_access"):
        assert name in names


def write_result(folder, name, completed=True, checks=None):
    checks = [{"check": "a", "passed": True, "detail": ""}] if checks is None else checks
    (folder / f"{name}.json").write_text(json.dumps({"case": name, "completed": completed, "checks": checks}))


def test_read_results_keeps_failed_checks(tmp_path):
    bench = load_logic_bench()
    write_result(tmp_path, "one", checks=[{"check": "a", "passed": False, "detail": "x"},
                                          {"check": "b", "passed": True, "detail": ""}])
    write_result(tmp_path, "two")
    results = bench.read_results(tmp_path, ["one", "two"])
    assert [check["passed"] for check in results["one"]["checks"]] == [False, True]


@pytest.mark.parametrize("damage", ["missing", "unfinished", "no_checks", "garbled"])
def test_read_results_refuses_a_case_that_did_not_run(tmp_path, damage):
    bench = load_logic_bench()
    write_result(tmp_path, "good")
    if damage == "unfinished":
        write_result(tmp_path, "bad", completed=False)
    elif damage == "no_checks":
        write_result(tmp_path, "bad", checks=[])
    elif damage == "garbled":
        (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path, ["good", "bad"])


def test_searches_of_takes_the_cases_that_count_them():
    bench = load_logic_bench()
    results = {"step": {"figures": {"searches": 0}}, "ramp": {"figures": {"searches": 2}},
               "reset": {"figures": {}}, "plain": {}}
    assert bench.searches_of(results) == {"step": 0, "ramp": 2}


@pytest.mark.parametrize("value", [-1, 1.5, "0", True])
def test_searches_of_refuses_a_garbled_count(value):
    bench = load_logic_bench()
    with pytest.raises(bench.BenchError):
        bench.searches_of({"step": {"figures": {"searches": value}}})


def test_out_of_lock_of_takes_the_cases_that_time_it():
    bench = load_logic_bench()
    results = {"step": {"figures": {"out_of_lock_us": 2.54}}, "gap": {"figures": {"out_of_lock_us": 0}},
               "reset": {"figures": {}}, "plain": {}}
    assert bench.out_of_lock_of(results) == {"step": 2.54, "gap": 0.0}


@pytest.mark.parametrize("value", [-0.01, "1.0", True, math.nan, math.inf, None])
def test_out_of_lock_of_refuses_a_garbled_time(value):
    bench = load_logic_bench()
    results = {"step": {"figures": {"out_of_lock_us": value}}}
    if value is None:
        assert bench.out_of_lock_of(results) == {}
        return
    with pytest.raises(bench.BenchError):
        bench.out_of_lock_of(results)


# Lock against the acquisition gear

def records_of(acquiring, lock):
    from driver import Record
    return [Record(time=n * 1e-8, lock=locked, coarse=195, state=8, arm=0, loop_run=1, phase=0.0, units=8, fine=0,
                   acquiring=gear) for n, (gear, locked) in enumerate(zip(acquiring, lock))]


def test_acquisition_lock_errors_allow_one_cycle_of_lag():
    import cases
    assert cases.acquisition_lock_errors(records_of([0, 0, 1, 1, 1, 0], [1, 1, 1, 0, 0, 0])) == []
    assert cases.acquisition_lock_errors(records_of([0, 0, 0, 0], [1, 1, 1, 1])) == []


def test_acquisition_lock_errors_find_lock_held_while_acquiring():
    import cases
    # Lock held two cycles into acquisition, and lock high in acquisition with no gear change before it
    assert cases.acquisition_lock_errors(records_of([0, 1, 1, 1, 0], [1, 1, 1, 0, 0])) == ["0.010 us", "0.020 us"]
    assert cases.acquisition_lock_errors(records_of([1, 1, 0], [1, 0, 0])) == ["0.000 us"]
    assert cases.acquisition_lock_errors(records_of([1, 0, 0], [0, 1, 1])) == []
