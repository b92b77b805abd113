import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import prbs7_sequence  # noqa: E402

UI = 62.5
STEP = 0.5
VREF = 0.35
SWING = 0.25
RAMP = 10.0            # half the duration of every transition, ps
FIRST_BIT = 1000.0     # start of bit 0 at the slicer input, ps
APERTURE = 5.0
VDD = 0.7
BITS = 168
COMPARED_FIRST = 1
COMPARED = 136


# WAVEFORMS

def slicer_input(times, bits, rise_ps, fall_ps, ramp_ps=RAMP):
    """vref +- SWING with linear transitions of 2 ramp_ps centred rise_ps or fall_ps
    after each bit boundary; the line idles low before bit 0."""
    level = np.full_like(times, -1.0)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            shift = rise_ps if bit else fall_ps
            edge = FIRST_BIT + index * UI + shift
            ramp = np.clip(((times - edge) / ramp_ps + 1) / 2, 0.0, 1.0)
            level += 2 * ramp if bit else -2 * ramp
        previous = bit
    return VREF + SWING * level


def clock(times, first_edge_ps):
    """clkd0 with 4 ps edges, rising through VDD/2 at first_edge_ps + k 2 UI."""
    offset = np.mod(times - first_edge_ps + UI, 2 * UI) - UI
    return VDD * np.clip(0.5 + (UI / 2 - np.abs(offset - UI / 2)) / 4.0, 0.0, 1.0)


def expected_opening(tau_ps, rise_ps, fall_ps, ramp_ps=RAMP):
    """Lowest one less highest zero at tau_ps into every bit of a pattern with all four
    kinds of neighbour, while no two transitions overlap."""
    one = max(-1.0, min(1.0, (tau_ps - rise_ps) / ramp_ps, (UI + fall_ps - tau_ps) / ramp_ps))
    zero = max(-1.0, min(1.0, (tau_ps - fall_ps) / ramp_ps, (UI + rise_ps - tau_ps) / ramp_ps))
    return SWING * (one + zero)


def centre_ps(rise_ps, fall_ps):
    """Middle of the phases open at vref, from the start of a bit."""
    return (UI + rise_ps + fall_ps) / 2


# LANE FOLDER

def write_case(folder, *, rise_ps=0.0, fall_ps=0.0, code=16, clock_offset_ps=0.0):
    """A lane run folder whose clkd0 puts D0 at `code` clock_offset_ps after the eye centre."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = prbs7_sequence(BITS)
    times = np.arange(0.0, FIRST_BIT + (BITS + 2) * UI, STEP)
    sin = slicer_input(times, bits, rise_ps, fall_ps)
    edge = FIRST_BIT + centre_ps(rise_ps, fall_ps) + clock_offset_ps - APERTURE
    columns = {
        "time": times * 1e-12,
        "v(out0)": np.zeros_like(times),
        "v(xlane.xrx.sin)": sin,
        "v(vref)": np.full_like(times, VREF),
        "v(xlane.clkd0)": clock(times, edge),
    }
    header = " ".join(f"{name:<16}" for name in columns)
    np.savetxt(folder / "lane.txt", np.column_stack(list(columns.values())), fmt="%.9e", header=header, comments=" ")

    best = max(expected_opening(tau, rise_ps, fall_ps) for tau in np.arange(0, UI, 0.25))
    run = {
        "victim_bits": bits,
        "sin_first_bit_ps": FIRST_BIT,
        "compared_first_bit": COMPARED_FIRST,
        "compared_bits": COMPARED,
        "eye_height_mv": best * 1e3,
        "code": code,
    }
    (folder / "lane_run.json").write_text(json.dumps(run))
    (folder / "params.json").write_text(json.dumps({"ui_ps": UI, "sampling_offset_ps": APERTURE}))
    return folder


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 tests/cases/ami/lane_case.py")
    parser.add_argument("folder")
    parser.add_argument("--rise-ps", type=float, default=0.0)
    parser.add_argument("--fall-ps", type=float, default=0.0)
    parser.add_argument("--code", type=int, default=16)
    args = parser.parse_args(argv)
    write_case(args.folder, rise_ps=args.rise_ps, fall_ps=args.fall_ps, code=args.code)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
