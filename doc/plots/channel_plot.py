#!/usr/bin/env python3

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names):
        raise SystemExit(f"{path}: {len(names)} names but {rows.shape[1]} columns")
    return {name: rows[:, i] for i, name in enumerate(names)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: channel_plot.py RUN_FOLDER OUTPUT_PNG")
    run = Path(sys.argv[1])
    data = read_wrdata(run / "channel_ac.dat")
    for name in ("frequency", "h_re", "h_im", "trace_s21_db", "fext_s31_db"):
        if name not in data:
            raise SystemExit(f"{run / 'channel_ac.dat'}: no vector {name}")

    keep = data["frequency"] <= 5e9
    ghz = data["frequency"][keep] / 1e9
    # the pulse source has 1 V open circuit, so the pad-to-pad S21 is twice the far-pad voltage
    package = 20 * np.log10(2 * np.hypot(data["h_re"], data["h_im"]))[keep]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(ghz, data["trace_s21_db"][keep], label="trace S21 (chan_trace)")
    axes.plot(ghz, package, label="pad-to-pad S21 (chan_pkg)")
    axes.plot(ghz, data["fext_s31_db"][keep], label="FEXT, one aggressor (chan_pkg)")
    axes.axvline(0.8, color="grey", linestyle=":", linewidth=1)
    axes.text(0.85, -57, "800 MHz", fontsize=8, color="grey")
    axes.set_xlim(0, 5)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB), 50 ohm ports")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
