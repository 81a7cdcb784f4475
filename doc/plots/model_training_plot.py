#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["time_us", "die", "pu_code", "pd_code", "vref_code", "dqs_vref_code"]
DIES = [("die A (logic)", "tab:blue", "-"), ("die B (memory)", "tab:red", "--")]


def read_trace(path):
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise SystemExit(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = {0: [], 1: []}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SystemExit(f"{path}:{number}: {len(fields)} fields")
        time, die, *codes = (float(field) for field in fields)
        if die not in (0, 1):
            raise SystemExit(f"{path}:{number}: die {die}")
        rows[int(die)].append((time, *codes))
    if not rows[0] or not rows[1]:
        raise SystemExit(f"{path}: a die has no rows")
    return rows


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: model_training_plot.py MODEL_RUN_FOLDER OUTPUT.png [LABEL]")
    rows = read_trace(Path(sys.argv[1]) / "model_trace.dat")
    end = max(rows[0][-1][0], rows[1][-1][0]) + 1.0

    figure, panels = plt.subplots(4, 1, figsize=(6.4, 6.0), dpi=100, sharex=True)
    for index, name in enumerate(COLUMNS[2:]):
        axes = panels[index]
        for die, (label, colour, style) in enumerate(DIES):
            times = [row[0] for row in rows[die]] + [end]
            values = [row[index + 1] for row in rows[die]]
            values.append(values[-1])
            axes.step(times, values, where="post", color=colour, linestyle=style, linewidth=1.0, label=label)
        axes.set_ylabel(name, fontsize=8)
        axes.set_ylim(-2, 65)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=7, loc="upper right")
    if len(sys.argv) == 4:
        panels[0].set_title(f"training on the model, {sys.argv[3]}", fontsize=9)
    panels[-1].set_xlabel("time after reset (us)", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
