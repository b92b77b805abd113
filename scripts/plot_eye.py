"""Draws the slicer-input eye of a lane bench run over exactly the bits it compared."""

import argparse
import json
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


def compared_span(path):
    run = json.loads(Path(path).read_text())
    for key in ("sin_first_bit_ps", "compared_first_bit", "compared_bits"):
        if not isinstance(run.get(key), (int, float)):
            raise SystemExit(f"{path}: no number under '{key}'")
    start = run["sin_first_bit_ps"] * 1e-12 + run["compared_first_bit"] * UI
    return start, start + run["compared_bits"] * UI


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a lane bench run folder holding lane.txt and lane_run.json")
    parser.add_argument("output")
    parser.add_argument("--title", default="slicer input, transistor lane")
    args = parser.parse_args()

    folder = Path(args.folder)
    wave = read(folder / "lane.txt")
    start, stop = compared_span(folder / "lane_run.json")
    time, value = wave["time"], wave["v(xlane.xrx.sin)"]
    if time[0] > start - UI / 2 or time[-1] < stop + UI / 2:
        raise SystemExit(f"{folder / 'lane.txt'} does not cover the compared bits")
    # half a UI either side of every compared bit, bit starts at UI/2
    grid = np.arange(start - UI / 2, stop + UI / 2, 0.25e-12)
    level = np.interp(grid, time, value)
    folded = (grid - start + UI / 2) % (2 * UI)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    breaks = np.where(np.diff(folded) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(folded, breaks), np.split(level, breaks)):
        axes.plot(piece_time * 1e12, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(np.median(wave["v(vref)"]), color="k", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, 2 * UI * 1e12)
    axes.set_xlabel("time modulo 2 UI from half a UI before a bit (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
