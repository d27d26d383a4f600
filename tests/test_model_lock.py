import json
from pathlib import Path

import pytest

from test_model import COARSE, UNIT, linear_tank
from txpll.measure import MeasurementError
from txpll.model import lock
from txpll.model.loop import choose_band
from txpll.tank import TankParameters

ROOT = Path(__file__).resolve().parent.parent


def result_file(folder, name, lock_time_us=12.5, locked=True, completed=True, **changes):
    data = {"case": name, "completed": completed, "checks": [{"check": "locks", "passed": locked, "detail": ""}],
            "figures": {"phase": 0.0, "needed_code": 7.5, "lock_time_us": lock_time_us, "moves": 1,
                        "coarse": 195, "search_cycles": 419}}
    data["figures"].update(changes)
    (Path(folder) / f"{name}.json").write_text(json.dumps(data))


# Cases

def test_target_shift_by_hand():
    # The linear tank needs fine code 7.5 at coarse code 0, so a shift of
    # (7.5 - m) units makes it need m
    tank = linear_tank()
    assert lock.target_shift(tank, 0, 7.5) == pytest.approx(0.0, abs=1e-21)
    assert lock.target_shift(tank, 0, 4.4) == pytest.approx(3.1 * UNIT, rel=1e-9, abs=0)
    assert lock.target_shift(tank, 0, 10.6) == pytest.approx(-3.1 * UNIT, rel=1e-9, abs=0)


def test_landing_in_the_band_kept():
    # A coarse LSB of the linear tank is COARSE[0] / UNIT fine units
    tank = linear_tank()
    cases = [lock.LockCase(f"code{code}", 0.0, lock.target_shift(tank, 0, code), code) for code in (4.4, 10.6)]
    lsb = COARSE[0] / UNIT
    results = [lock.LockResult("code4.4", True, 9e-6, 0, 0), lock.LockResult("code10.6", True, 9e-6, 1, 1)]
    low, high = lock.landings(tank, cases, results)
    assert low == pytest.approx(4.4, abs=1e-3)
    assert high == pytest.approx(10.6 - lsb, abs=1e-3)
    unlocked = [lock.LockResult("code4.4", False, 45e-6, 0, 0), results[1]]
    assert lock.landings(tank, cases, unlocked) == pytest.approx([10.6 - lsb], abs=1e-3)
    with pytest.raises(MeasurementError):
        lock.landings(tank, cases[:1], results)
    with pytest.raises(MeasurementError):
        lock.landings(tank, cases, [unlocked[0]])


def test_sweep_covers_every_phase_and_target():
    tank = linear_tank()
    cases = lock.sweep_cases(tank, 0, 7.5)
    assert len(cases) == 8 * 5
    assert len({case.name for case in cases}) == len(cases)
    assert sorted({case.phase for case in cases}) == [step / 8 for step in range(8)]
    assert sorted({case.needed_code for case in cases}) == [4.4, 4.6, 7.5, 10.4, 10.6]
    assert all(case.fixed_shift == 0.0 for case in cases if case.needed_code == 7.5)


# Results

@pytest.mark.parametrize("times", [(9.3, 21.5, 13.2), (21.5, 13.2, 9.3)])
def test_worst_is_the_slowest_case_in_any_order(tmp_path, times):
    cases = lock.sweep_cases(linear_tank(), 0, 7.5, phases=1, codes=(4.4, 10.6))
    for case, value in zip(cases, times):
        result_file(tmp_path, case.name, value)
    results = lock.read_results(tmp_path, cases)
    worst, missed = lock.worst_lock(results)
    assert worst.lock_time == pytest.approx(21.5e-6, rel=1e-12, abs=0)
    assert worst.name == cases[times.index(21.5)].name
    assert missed == []


def test_a_case_that_never_locked_is_listed(tmp_path):
    cases = lock.sweep_cases(linear_tank(), 0, 7.5, phases=1, codes=(4.4,))
    result_file(tmp_path, cases[0].name, 9.3)
    result_file(tmp_path, cases[1].name, 45.0, locked=False)
    worst, missed = lock.worst_lock(lock.read_results(tmp_path, cases))
    assert worst.name == cases[0].name
    assert missed == [cases[1].name]


@pytest.mark.parametrize("garble", ["missing", "unfinished", "not json", "no lock time", "negative time"])
def test_garbled_results_fail(tmp_path, garble):
    cases = lock.sweep_cases(linear_tank(), 0, 7.5, phases=1, codes=())
    name = cases[0].name
    if garble == "unfinished":
        result_file(tmp_path, name, completed=False)
    elif garble == "not json":
        (tmp_path / f"{name}.json").write_text("{ case")
    elif garble == "no lock time":
        result_file(tmp_path, name, lock_time_us=None)
    elif garble == "negative time":
        result_file(tmp_path, name, lock_time_us=-1.0)
    with pytest.raises(MeasurementError):
        lock.read_results(tmp_path, cases)


def test_no_results_fail():
    with pytest.raises(MeasurementError):
        lock.worst_lock([])


# The RTL around the typical tank

def test_cold_start_of_the_rtl(tmp_path):
    tank = TankParameters.load(ROOT / "tests/cases/tank_tt.json")
    band, centre = choose_band(tank, lock.TARGET)
    cases = lock.sweep_cases(tank, band, centre, phases=1, codes=())
    results = lock.run_sweep(tank, cases, tmp_path)
    assert all(result.locked for result in results)

    # Search (419 cycles) and start-up take over 4 us, and today's gear rule
    # takes some 10 us more
    assert all(5e-6 < result.lock_time < 30e-6 for result in results)
    assert all(abs(result.coarse - band) <= 1 for result in results)
