import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import report  # noqa: E402
from model.loop import prbs7_sequence  # noqa: E402
from model.params import ParamsError, load  # noqa: E402
from model.stream import Channel, PatternSource  # noqa: E402

BITS = 1016
PER_UI = 64


def main():
    parser = argparse.ArgumentParser(description="model eye and peak-distortion bathtub of one params.json")
    parser.add_argument("folder", help="a folder holding params.json")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        params = load(Path(args.folder) / "params.json")
    except ParamsError as error:
        raise SystemExit(str(error))

    ui, vref = params["ui_ps"], params["vref_v"]
    channel = Channel(params)
    victim = np.array(prbs7_sequence(BITS + 64))
    aggr1 = np.array(PatternSource(9, 5).take(BITS + 64))
    aggr3 = np.array(PatternSource(11, 9).take(BITS + 64))
    peak = np.argmax(params["pulse_v"]) * params["step_ps"]
    figure, (eye_axes, tub_axes) = plt.subplots(1, 2, figsize=(11, 4.2))

    # EYE
    offsets = np.arange(-PER_UI, PER_UI + 1) * ui / PER_UI
    for bit in range(32, 32 + BITS):
        trace = channel.voltage(bit * ui + peak + offsets, victim, aggr1, aggr3)
        eye_axes.plot(offsets, trace * 1e3, color="tab:blue", alpha=0.05, linewidth=0.8)
    eye_axes.axhline(vref * 1e3, color="grey", linestyle=":")
    eye_axes.set_xlim(-ui, ui)
    eye_axes.set_xlabel("time from the pulse peak (ps)")
    eye_axes.set_ylabel("slicer input (mV)")
    eye_axes.set_title(f"model, PRBS7 with PRBS9/11 neighbours, {BITS} bits")

    # BATHTUB
    span = np.arange(peak - ui, peak + ui, 0.1)
    worst_one, worst_zero = report.peak_distortion(params, span)
    left, right = report.bathtub(params, vref, params["tx_jitter_pp_ps"], report.RJ_PS_RMS)
    tub_axes.plot(span - peak, worst_one * 1e3, label="worst one")
    tub_axes.plot(span - peak, worst_zero * 1e3, label="worst zero")
    tub_axes.axhline(vref * 1e3, color="grey", linestyle=":")
    for wall in (left, right):
        tub_axes.axvline(wall - peak, color="tab:red", linestyle="--")
    tub_axes.set_xlim(-ui, ui)
    tub_axes.set_xlabel("time from the pulse peak (ps)")
    tub_axes.set_title("peak distortion, walls at an estimated 1e-15")
    tub_axes.legend(loc="lower center")

    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
