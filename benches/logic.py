#!/usr/bin/env python3
"""Logic bench: the reset test in Icarus and the cocotb cases around the analog model."""

import ast
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/logic/cases.py"
TOP = "txpll_top"
SEEDS = (1, 2, 3, 4)
CYCLES = 300
RESULT = re.compile(r"^unknown_bits (\d+) cycles (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


def run_reset_test(folder, seed, cycles=CYCLES, sources=None):
    """Compile and run the reset test once; return (unknown bits, cycles checked)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sources or sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL sources")
    program = folder / "reset.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), *map(str, sources),
         str(ROOT / "tests/cases/tb_reset.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr.strip())

    ran = subprocess.run(["vvp", "-n", str(program), f"+seed={seed}", f"+cycles={cycles}"],
                         cwd=folder, capture_output=True, text=True)
    match = RESULT.search(ran.stdout)
    if ran.returncode != 0 or match is None:
        raise BenchError(f"vvp failed (exit {ran.returncode}): {ran.stdout[-400:]} {ran.stderr[-400:]}")
    unknowns, checked = int(match.group(1)), int(match.group(2))
    if checked == 0:
        raise BenchError("no cycle was checked")
    return unknowns, checked


def case_names(path=CASES):
    """Names of the cocotb tests in the cases module, in file order."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb test in {path}")
    return names


def read_results(folder, names):
    """Checks of every case; a case that did not finish is an error."""
    results = {}
    for name in names:
        path = Path(folder) / f"{name}.json"
        if not path.exists():
            raise BenchError(f"case {name} left no result")
        try:
            result = json.loads(path.read_text())
            checks = result["checks"]
            completed = result["completed"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"case {name}: unreadable result ({error})") from None
        if not completed:
            raise BenchError(f"case {name} stopped before its end")
        if not checks:
            raise BenchError(f"case {name} made no check")
        results[name] = result
    return results


def searches_of(results):
    """Band searches that each case reports after its disturbance, by case name."""
    searches = {}
    for name, result in results.items():
        value = result.get("figures", {}).get("searches")
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"case {name}: search count {value!r} is not a count")
        searches[name] = value
    return searches


def out_of_lock_of(results):
    """Time out of lock in microseconds that each case reports after its disturbance, by case name."""
    times = {}
    for name, result in results.items():
        value = result.get("figures", {}).get("out_of_lock_us")
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < float("inf"):
            raise BenchError(f"case {name}: time out of lock {value!r} is not a time")
        times[name] = float(value)
    return times


def run_cases(folder, names):
    """Build txpll_top in Verilator and run the cocotb cases; return their results."""
    sys.path[:0] = [str(ROOT), str(ROOT / "tests/logic")]
    import cocotb_tools.runner as cocotb_runner

    # The machine is shared, so the C++ build takes two jobs at most
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 2

    folder = Path(folder)
    results_folder = folder / "results"
    results_folder.mkdir(parents=True, exist_ok=True)
    for stale in results_folder.glob("*.json"):
        stale.unlink()
    os.environ["LOGIC_RESULTS"] = str(results_folder)

    runner = cocotb_runner.get_runner("verilator")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
                 build_dir=folder / "verilator", timescale=("1ns", "1ps"),
                 log_file=folder / "build.log", always=True)
    runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=folder / "verilator",
                test_dir=folder / "run", testcase=names, results_xml=str(folder / "results.xml"),
                timescale=("1ns", "1ps"), log_file=folder / "cases.log")
    return read_results(results_folder, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    started = time.monotonic()
    unknowns = 0
    checked = 0
    try:
        for seed in SEEDS:
            found, cycles = run_reset_test(folder / "reset", seed)
            unknowns += found
            checked += cycles
        names = case_names()
        results = run_cases(folder / "cocotb", names)
        searches = searches_of(results)
        out_of_lock = out_of_lock_of(results)
    except Exception as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures = 0
    checks = 0
    for name, result in results.items():
        for check in result["checks"]:
            checks += 1
            if not check["passed"]:
                failures += 1
                print(f"logic bench miss: {name}: {check['check']} ({check['detail']})", file=sys.stderr)

    print(f"reset_cycles_checked = {checked}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(results)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    for name, count in searches.items():
        print(f"{name}_searches = {count}")
    for name, time_out in out_of_lock.items():
        print(f"{name}_out_of_lock_us = {time_out:.3f}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
