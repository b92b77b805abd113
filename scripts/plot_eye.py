"""Draws the slicer-input eye of a lane bench run from the waveform it wrote."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 62.5e-12


def read(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape} does not match {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="lane.txt from a lane bench run folder")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, required=True, help="first time shown, s")
    parser.add_argument("--phase", type=float, default=0.0, help="crossing phase modulo one UI, s")
    parser.add_argument("--title", default="slicer input, transistor lane")
    args = parser.parse_args()

    wave = read(args.wave)
    time, value = wave["time"], wave["v(xlane.xrx.sin)"]
    keep = time >= args.start
    time, value = time[keep], value[keep]
    grid = np.arange(time[0], time[-1], 0.25e-12)
    value = np.interp(grid, time, value)
    folded = (grid - args.phase) % (2 * UI)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    order = np.argsort(grid)
    breaks = np.where(np.diff(folded[order]) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(folded[order], breaks), np.split(value[order], breaks)):
        axes.plot(piece_time * 1e12, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(np.median(wave["v(vref)"]), color="k", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, 2 * UI * 1e12)
    axes.set_xlabel("time modulo 2 UI (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
