"""Timing bathtub of the link model at each corner, from the model bench's run folders."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import report  # noqa: E402
from model.params import ParamsError, load  # noqa: E402

RATES = np.logspace(-3, -16, 27)
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def walls(params, rates=RATES):
    """Left and right wall in ps after the bit's launch at each error rate; nan where the eye is shut."""
    left, right = [], []
    for rate in rates:
        low, high = report.bathtub(params, params["vref_v"], params["tx_jitter_pp_ps"], report.RJ_PS_RMS,
                                   q=float(norm.isf(rate)))
        if math.isnan(low) or high <= low:
            low = high = math.nan
        left.append(low)
        right.append(high)
    return np.array(left), np.array(right)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's folder, holding CORNER/params.json")
    parser.add_argument("output")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for corner in args.corners:
        try:
            params = load(Path(args.folder) / corner / "params.json")
        except (ParamsError, OSError) as error:
            raise SystemExit(f"bathtub: {corner}: {error}")
        ui = params["ui_ps"]
        left, right = walls(params)
        low, high = (wall[0] for wall in walls(params, [1e-15]))
        if math.isnan(low):
            raise SystemExit(f"bathtub: {corner}: the eye is shut at 1e-15, so there is no centre to draw from")
        centre = (low + high) / 2
        colour = COLOURS.get(corner, "black")
        axes.semilogy((left - centre) / ui, RATES, color=colour,
                      label=f"{corner}, open {(high - low) / ui:.2f} UI at 1e-15")
        axes.semilogy((right - centre) / ui, RATES, color=colour)
    axes.axhline(1e-15, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(1e-16, 1e-3)
    axes.set_xlabel("sampling instant from the centre of the opening at 1e-15 (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"timing bathtub at vref, 0.4 ps rms random jitter (model)\n{args.run_name}", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
