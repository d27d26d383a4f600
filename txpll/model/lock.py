"""Lock time from enable: txpll_top in Verilator through the logic bench's cocotb driver, around one corner's tank."""

import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from txpll.measure import MeasurementError
from txpll.model.loop import centre_code, word_capacitance
from txpll.tank import TankParameters

ROOT = Path(__file__).resolve().parents[2]
TOP = "txpll_top"
TARGET = 3.2e9
PHASES = 8
TIMEOUT = 45e-6

# Mean fine codes that the target needs in the corner's band, just inside and
# just outside the 4.5 to 10.5 that band confirmation accepts
EDGE_CODES = (4.4, 4.6, 10.4, 10.6)


@dataclass(frozen=True)
class LockCase:
    name: str
    phase: float
    fixed_shift: float
    needed_code: float


def target_shift(tank, band, code, target=TARGET):
    """Fixed capacitance to add so that the target needs the given mean fine code in band."""
    needed = 1 / ((2 * np.pi * target) ** 2 * tank.inductance)
    return float(needed - word_capacitance(tank, band, code))


def sweep_cases(tank, band, centre, phases=PHASES, codes=EDGE_CODES):
    """Every REF phase at the corner's own target (centre, no shift) and at targets near the band's edges."""
    cases = []
    for code in (centre, *codes):
        shift = 0.0 if code == centre else target_shift(tank, band, code)
        for step in range(phases):
            cases.append(LockCase(f"code{code:.2f}_phase{step}", step / phases, shift, float(code)))
    return cases


@dataclass(frozen=True)
class LockResult:
    name: str
    locked: bool
    lock_time: float
    coarse: int
    moves: int


def read_results(folder, cases):
    """One result for each case, from the JSON files that the cocotb sweep leaves."""
    results = []
    for case in cases:
        path = Path(folder) / f"{case.name}.json"
        if not path.exists():
            raise MeasurementError(f"lock case {case.name} left no result")
        try:
            data = json.loads(path.read_text())
            checks = {check["check"]: check["passed"] for check in data["checks"]}
            figures = data["figures"]
            result = LockResult(case.name, bool(checks["locks"]), float(figures["lock_time_us"]) * 1e-6,
                                int(figures["coarse"]), int(figures["moves"]))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"lock case {case.name}: unreadable result ({error})") from None
        if not data.get("completed"):
            raise MeasurementError(f"lock case {case.name} stopped before its end")
        if not (np.isfinite(result.lock_time) and result.lock_time > 0):
            raise MeasurementError(f"lock case {case.name}: lock time {result.lock_time} is not positive")
        results.append(result)
    return results


def worst_lock(results):
    """The slowest case that locked, and the cases that never did."""
    if not results:
        raise MeasurementError("no lock case ran")
    missed = [result.name for result in results if not result.locked]
    locked = [result for result in results if result.locked]
    worst = max(locked, key=lambda result: result.lock_time) if locked else None
    return worst, missed


def landings(tank, cases, results, target=TARGET):
    """Mean fine code at which each case that locked holds the target, in the band it kept."""
    shifts = {case.name: case.fixed_shift for case in cases}
    codes = []
    for result in results:
        if not result.locked:
            continue
        if result.name not in shifts:
            raise MeasurementError(f"lock result {result.name} has no case")
        shifted = TankParameters(tank.inductance, tank.fixed + shifts[result.name], tank.coarse, tank.fine,
                                 tank.deviation)
        code = centre_code(shifted, result.coarse, target)
        if code is None:
            raise MeasurementError(f"lock case {result.name}: band {result.coarse} does not reach the target")
        codes.append(code)
    if not codes:
        raise MeasurementError("no lock case locked, so no landing is known")
    return codes


def run_sweep(tank, cases, folder, timeout=TIMEOUT):
    """Build txpll_top once in Verilator and run every case in one simulation."""
    folder = Path(folder).resolve()
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    tank_path = folder / "tank.json"
    tank_path.write_text(tank.to_json())
    sweep = folder / "sweep.json"
    sweep.write_text(json.dumps({"tank": str(tank_path), "timeout": timeout,
                                 "cases": [asdict(case) for case in cases]}, indent=1))

    for path in (ROOT, ROOT / "tests/logic"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import cocotb_tools.runner as cocotb_runner

    # The machine is shared, so the C++ build takes two jobs at most
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 2
    runner = cocotb_runner.get_runner("verilator")
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
                     build_dir=folder / "verilator", timescale=("1ns", "1ps"),
                     log_file=folder / "build.log", always=True)
        runner.test(test_module="lock_sweep", hdl_toplevel=TOP, build_dir=folder / "verilator",
                    test_dir=folder / "run", results_xml=str(folder / "results.xml"), timescale=("1ns", "1ps"),
                    log_file=folder / "sweep.log",
                    extra_env={"LOCK_SWEEP": str(sweep), "LOGIC_RESULTS": str(results)})
    except RuntimeError as error:
        raise MeasurementError(f"lock sweep: {error}, see {folder}") from None
    return read_results(results, cases)
