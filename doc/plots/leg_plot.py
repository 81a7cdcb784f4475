#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [("ss", "tab:blue"), ("tt", "tab:green"), ("ff", "tab:red")]


def read_table(path):
    lines = path.read_text().split("\n")
    if lines[0].split() != ["code", "pu_ohm", "pd_ohm"]:
        raise SystemExit(f"{path}: header is not code pu_ohm pd_ohm")
    codes, pull_up, pull_down = [], [], []
    for line in lines[1:]:
        if not line.strip():
            continue
        code, pu, pd = (float(field) for field in line.split())
        codes.append(int(round(code)))
        pull_up.append(pu)
        pull_down.append(pd)
    if sorted(codes) != list(range(64)):
        raise SystemExit(f"{path}: codes 0 to 63 are not all present")
    return codes, pull_up, pull_down


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: leg_plot.py TABLE_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, colour in CORNERS:
        codes, pull_up, pull_down = read_table(folder / corner / "leg_table.dat")
        axes.plot(codes, pull_up, color=colour, label=f"pull-up, {corner}")
        axes.plot(codes, pull_down, color=colour, linestyle="--", label=f"pull-down, {corner}")
    axes.axhline(240, color="black", linewidth=0.8)
    axes.axvspan(-1, 1.5, color="0.9")
    axes.axvspan(61.5, 64, color="0.9")
    axes.set_xlim(-1, 64)
    axes.set_xlabel("code")
    axes.set_ylabel("leg resistance at 0.5 VDDQ (ohm)")
    axes.set_title("tx_leg_pu and tx_leg_pd, 240 ohm marked, end codes 0, 1, 62 and 63 shaded", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
