"""Plots for the datasheet, made from a closed-loop run folder.

    python3 -m txpll.plots RUN_FOLDER doc/plots
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from txpll.measure import crossings, phase_errors
from txpll.spice import read_table


def lock_transient(folder, output, vdd=1.8):
    time, wave = read_table(Path(folder) / "loop.dat", ["ref", "q4", "ck_div", "fine_count", "supply"])
    level = vdd / 2
    ref_edges = crossings(time, wave["ref"], level, "rise")
    clock_edges = crossings(time, wave["q4"], level, "rise")
    ref_edges = ref_edges[(ref_edges > clock_edges[0] - 5e-9) & (ref_edges < clock_edges[-1] + 5e-9)]
    errors = phase_errors(ref_edges, clock_edges, 5e-9)
    codes = np.interp(clock_edges + 5e-9, time, wave["fine_count"])

    figure, (phase_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    phase_axis.plot(ref_edges * 1e9, errors * 1e12, ".-")
    phase_axis.set_ylabel("ckv32 - REF (ps)")
    phase_axis.grid(True, alpha=0.3)
    code_axis.step(clock_edges * 1e9, codes, where="post")
    code_axis.set_ylabel("fine units on")
    code_axis.set_xlabel("time (ns)")
    code_axis.grid(True, alpha=0.3)
    figure.suptitle("Closed loop on transistors, tt")
    figure.tight_layout()
    figure.savefig(Path(output) / "lock_transient.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m txpll.plots RUN_FOLDER OUTPUT_FOLDER")
    lock_transient(sys.argv[1], sys.argv[2])
