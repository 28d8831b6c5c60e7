#!/usr/bin/env python3
"""Phase noise plot by source"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    record = json.loads(open(source).read())
    frequency = np.asarray(record["frequency_hz"])
    if frequency.size < 2 or not record["shares"]:
        raise SystemExit(f"{source}: the budget holds no offsets or no sources")

    # plot every share and the total at the output
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    shares = sorted(record["shares"], key=lambda share: -share["jitter_ps"])
    colours = plt.cm.tab20(np.linspace(0, 1, max(len(shares), 2)))
    for share, colour in zip(shares, colours):
        level = 10 * np.log10(np.asarray(share["density"]) / 2)
        axes.semilogx(frequency, level, linewidth=1, color=colour,
                      label=f"{share['source']} ({share['jitter_ps']:.2f} ps)")
    axes.semilogx(frequency, 10 * np.log10(np.asarray(record["total"]) / 2), color="black", linewidth=2,
                  label=f"total ({record['jitter_ps']:.2f} ps)")
    axes.axvspan(10e3, 100e6, color="0.93", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-200, max(-60, axes.get_ylim()[1]))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"phase noise by source at {record['carrier_hz'] / 1e9:.1f} GHz, {record['corner']}, "
                   f"{record['bench']} bench (estimate), commit {record['commit']}", fontsize=9)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m bench.docs.plot_noise noise_budget.json out.png")
    main(*sys.argv[1:])
