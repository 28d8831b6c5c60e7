#!/usr/bin/env python3
"""Tuning curve plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target, title):
    with open(source) as handle:
        header = handle.readline()
    taps = [float(value) for value in header.split("=")[1].split("V")[0].split()]
    data = np.loadtxt(source, ndmin=2)
    if data.shape != (16, 4):
        raise SystemExit(f"{source}: expected 16 bands of 3 taps, got {data.shape}")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, *frequencies in data:
        axes.plot(taps, frequencies, marker="o", markersize=3, linewidth=1, color=plt.cm.viridis(band / 15))
        axes.annotate(f"{int(band)}", (taps[-1], frequencies[-1]), textcoords="offset points", xytext=(3, -3), fontsize=6)
    axes.axhspan(3.0, 4.5, color="0.9", zorder=0, label="3.0 to 4.5 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python -m bench.docs.plot_tuning tuning.txt out.png title")
    main(*sys.argv[1:])
