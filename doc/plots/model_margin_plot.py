#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["phase", "threshold_mv", "log10_rate"]


def read_scan(path):
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise SystemExit(f"{path}: header is not {' '.join(COLUMNS)}")
    scan = {0: ([], []), 1: ([], [])}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise SystemExit(f"{path}:{number}: {len(fields)} fields")
        phase, threshold, rate = (float(field) for field in fields)
        if phase not in (0, 1):
            raise SystemExit(f"{path}:{number}: phase {phase}")
        scan[int(phase)][0].append(threshold)
        scan[int(phase)][1].append(max(rate, -30.0))
    if not scan[0][0] or not scan[1][0]:
        raise SystemExit(f"{path}: a slicer has no rows")
    return scan


def read_figures(path):
    figures = {}
    for line in path.read_text().split("\n"):
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value)
    for name in ("vref_b_mv", "vref_margin_ab_mv"):
        if name not in figures:
            raise SystemExit(f"{path}: no {name}")
    return figures


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: model_margin_plot.py MODEL_RUN_FOLDER OUTPUT.png [LABEL]")
    run = Path(sys.argv[1])
    scan = read_scan(run / "model_margin.dat")
    figures = read_figures(run / "model_figures.txt")

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for phase, (label, colour) in enumerate([("even slicer (clk_e)", "tab:blue"), ("odd slicer (clk_o)", "tab:red")]):
        axes.plot(scan[phase][0], scan[phase][1], color=colour, linewidth=1.0, label=label)
    axes.axhline(-12, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(figures["vref_b_mv"], color="black", linewidth=0.8)
    axes.set_ylim(-30, 0.5)
    axes.set_xlabel("threshold at the pad (mV)", fontsize=8)
    axes.set_ylabel("log10 error rate, estimate", fontsize=8)
    label = f", {sys.argv[3]}" if len(sys.argv) == 4 else ""
    axes.set_title(f"die A to die B{label}, trained Vref {figures['vref_b_mv']:.0f} mV, "
                   f"margin {figures['vref_margin_ab_mv']:.0f} mV (estimate)", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
