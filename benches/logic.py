#!/usr/bin/env python3
"""Logic bench: the reset test of the loop RTL in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    unknowns = 0
    checked = 0
    try:
        for seed in SEEDS:
            found, cycles = run_reset_test(folder, seed)
            unknowns += found
            checked += cycles
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"reset_cycles_checked = {checked}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
