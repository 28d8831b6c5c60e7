#!/usr/bin/env python3
# Routed layout picture

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m bench.docs.plot_layout FLOW_IMAGE OUT_PNG TITLE", file=sys.stderr)
        return 2
    source, target, title = arguments
    image = plt.imread(source)
    print(f"scaling {source} ({image.shape[1]} x {image.shape[0]}) into {target}")

    # shrink the flow's own routing image
    figure, axes = plt.subplots(figsize=(4.5, 4.6), dpi=100)
    axes.imshow(image, interpolation="lanczos")
    axes.set_axis_off()
    axes.set_title(title, fontsize=8)
    figure.text(0.5, 0.06, "image from the flow's final report, written by bench/docs/plot_layout.py",
                ha="center", fontsize=6)
    figure.savefig(target, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
