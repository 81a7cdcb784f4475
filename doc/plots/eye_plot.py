#!/usr/bin/env python3

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel_plot import read_wrdata

UI = 625e-12


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: eye_plot.py LANE_RUN_FOLDER CORNER OUTPUT_PNG")
    run = Path(sys.argv[1])
    data = read_wrdata(run / "lane.dat")
    time = data["time"]
    pad = data["v(pad_b)"]
    vref = float(np.mean(data["v(vref_b)"]))

    # bit phase from the crossings after the first two words
    begin = time[0] + 20e-9
    above = pad > vref
    index = np.nonzero((above[1:] != above[:-1]) & (time[1:] > begin))[0]
    crossings = time[index] + (time[index + 1] - time[index]) * (vref - pad[index]) / (pad[index + 1] - pad[index])
    angle = 2 * np.pi * np.mod(crossings, UI) / UI
    phase = np.mod(np.angle(np.mean(np.exp(1j * angle))), 2 * np.pi) / (2 * np.pi) * UI

    # two UI a trace, centred on a bit
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(0, 2 * UI, 200)
    start = phase + np.ceil((begin - phase) / UI) * UI - 0.5 * UI
    while start + 2 * UI < time[-1]:
        axis.plot(grid * 1e12, np.interp(start + grid, time, pad), color="tab:blue", alpha=0.15, linewidth=0.8)
        start += UI
    axis.axhline(vref, color="tab:red", linewidth=1, label=f"Vref {vref:.3f} V")
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("far pad (V)")
    axis.set_title(f"far-pad eye, both neighbours inverted, {sys.argv[2]} (schematic)")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
