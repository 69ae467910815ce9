"""Plots the return map X(n+1) against X(n) of a loop run, with the ideal map for each code."""
import argparse

import matplotlib
import numpy as np

from kimzomeas.loop import CHANNELS, COLUMNS
from kimzomeas.waves import read_waves

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=1e-7)
    parser.add_argument("--start", type=float, default=5e-7)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--title", default="")
    parser.add_argument("file")
    parser.add_argument("png")
    args = parser.parse_args()

    waves = read_waves(args.file, COLUMNS)
    times = args.start + (np.arange(args.cycles) + 0.45) * args.period
    code = 2 * waves.level("d1", times) + waves.level("d0", times)
    steering = np.mean([np.abs(waves.at(f"ist{k}", times)).mean() for k in CHANNELS])

    figure, axes = plt.subplots(figsize=(5, 4), dpi=80)
    for d in range(4):
        slope = 1.2 + 0.2 * d
        for side in (-1, 1):
            span = side * np.linspace(1e-3, 1.3, 100)
            axes.plot(span, slope * span - side, color=f"C{d}", linewidth=0.8,
                      label=f"ideal, D = {d}" if side > 0 else None)
    for k in CHANNELS:
        x = waves.at(f"ixo{k}", times) / steering
        axes.scatter(x[:-1], x[1:], s=8, c=[f"C{d}" for d in code[:-1]], edgecolors="k",
                     linewidths=0.3)
    axes.set_xlabel("X(n) / A")
    axes.set_ylabel("X(n+1) / A")
    axes.set_xlim(-1.3, 1.3)
    axes.set_ylim(-1.3, 1.3)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
