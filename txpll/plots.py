"""Plots for the datasheet, made from a closed-loop or model run folder.

    python3 -m txpll.plots RUN_FOLDER doc/plots
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from txpll.measure import MeasurementError, crossings, phase_errors
from txpll.spice import read_table

SPECTRA = "jitter_spectra.txt"
LABELS = {"total": "total, every source", "limit_cycle": "limit cycle (deterministic)",
          "modulator": "modulator (deterministic)", "dco": "DCO", "reference": "reference",
          "divider": "divider", "detector": "phase detector", "buffer": "output buffer"}


def lock_transient(folder, output, vdd=1.8):
    time, wave = read_table(Path(folder) / "loop.dat", ["ref", "q4", "ck_div", "fine_count", "supply", "gear", "early"])
    level = vdd / 2
    ref_edges = crossings(time, wave["ref"], level, "rise")
    clock_edges = crossings(time, wave["q4"], level, "rise")
    ref_edges = ref_edges[(ref_edges > clock_edges[0] - 5e-9) & (ref_edges < clock_edges[-1] + 5e-9)]
    errors = phase_errors(ref_edges, clock_edges, 5e-9)
    codes = np.interp(clock_edges + 5e-9, time, wave["fine_count"])

    figure, (settle_axis, phase_axis, step_axis, code_axis) = plt.subplots(4, 1, figsize=(6, 8.5))

    # Settling run on the fitted model, from the presets with a phase error
    cycle, settling = np.loadtxt(Path(folder) / "settling.txt", ndmin=2).T
    settle_axis.plot(cycle, settling, ".-", markersize=3, label="fitted model from presets")
    settle_axis.set_xlabel("reference cycles from the release")
    settle_axis.set_ylabel("ckv32 - REF - flip (ps)")
    settle_axis.legend(fontsize=7)
    settle_axis.grid(True, alpha=0.3)

    # Transistor run, started in lock
    phase_axis.plot(ref_edges * 1e9, errors * 1e12, ".-", label="transistors, started in lock")
    phase_axis.set_ylabel("ckv32 - REF (ps)")
    phase_axis.set_xlabel("time (ns)")
    phase_axis.legend(fontsize=7)
    phase_axis.grid(True, alpha=0.3)

    # REF step in the fine gear
    steps = Path(folder) / "step_response.txt"
    if steps.exists():
        cycle, stepped, step_model = np.loadtxt(steps, ndmin=2).T
        step_axis.plot(cycle, stepped, ".-", label="transistors")
        step_axis.plot(cycle, step_model, ".-", label="fitted model")
        step_axis.legend(fontsize=7)
    step_axis.set_xlabel("reference cycles after the REF step")
    step_axis.set_ylabel("ckv32 shift (ps)")
    step_axis.grid(True, alpha=0.3)

    code_axis.step(clock_edges * 1e9, codes, where="post")
    code_axis.set_ylabel("fine units on")
    code_axis.set_xlabel("time (ns)")
    code_axis.grid(True, alpha=0.3)
    figure.suptitle("Settling on the fitted model, then the loop on transistors and its REF step, tt")
    figure.tight_layout()
    figure.savefig(Path(output) / "lock_transient.png", dpi=90)


def read_spectra(path):
    """Carrier and the densities (s^2/Hz) by name from the model bench's spectra file."""
    lines = Path(path).read_text().splitlines()
    try:
        carrier = float(lines[0].lstrip("# ").split(",")[0].split()[1])
        names = lines[1].lstrip("# ").split()
        data = np.loadtxt(path, ndmin=2)
    except (IndexError, ValueError) as error:
        raise MeasurementError(f"{path}: not a spectra file ({error})") from None
    if names[:2] != ["frequency_hz", "width_hz"] or "total" not in names or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: columns {names} do not match the data")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: need two or more finite rows at rising frequency")
    return carrier, {name: data[:, index] for index, name in enumerate(names)}


def jitter_spectra(folder, output, corner="tt"):
    carrier, columns = read_spectra(Path(folder) / SPECTRA)
    frequency = columns.pop("frequency_hz")
    columns.pop("width_hz")

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, density in columns.items():
        # A random part is its runs less the noiseless run, so where it adds
        # less than the limit cycle moves between runs it can dip below zero
        level = np.full(density.shape, np.nan)
        shown = density > 0
        level[shown] = 10 * np.log10(density[shown] * (2 * np.pi * carrier) ** 2 / 2)
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        axis.semilogx(frequency, level, label=LABELS.get(name, name), **style)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise at ck_ser (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Output phase noise by source, model at {corner}")
    figure.tight_layout()
    figure.savefig(Path(output) / "jitter_spectra.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m txpll.plots RUN_FOLDER OUTPUT_FOLDER")
    folder, output = Path(sys.argv[1]), sys.argv[2]
    if (folder / SPECTRA).exists():
        jitter_spectra(folder, output, folder.name)
    elif (folder / "loop.dat").exists():
        lock_transient(folder, output)
    else:
        sys.exit(f"{folder} holds neither {SPECTRA} nor loop.dat")
