import json
import math
import sys
from pathlib import Path

import numpy as np

from .params import ParamsError, load
from .stream import Channel, circular_mean

BINS = 64
RUN_LISTS = ("victim_bits", "aggr1_bits", "aggr3_bits")
RUN_NUMBERS = ("victim_first_bit_ps", "aggr_first_bit_ps", "compared_first_bit", "compared_bits", "eye_height_mv")


class EyeError(ValueError):
    pass


# LANE RUN

def read_lane_run(path):
    path = Path(path)
    try:
        run = json.loads(path.read_text())
    except OSError as error:
        raise EyeError(f"eye: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise EyeError(f"eye: {path} is not JSON ({error})") from None
    if not isinstance(run, dict):
        raise EyeError(f"eye: {path} does not hold an object")
    for key in RUN_LISTS:
        bits = run.get(key)
        if not isinstance(bits, list) or not bits or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
            raise EyeError(f"eye: {path} key '{key}' is not a list of bits")
    for key in RUN_NUMBERS:
        value = run.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EyeError(f"eye: {path} key '{key}' is {value!r}, not a number")
    first, count = run["compared_first_bit"], run["compared_bits"]
    if int(first) != first or int(count) != count or first < 0 or count < 8:
        raise EyeError(f"eye: {path} compares {count} bits from {first}")
    if first + count > len(run["victim_bits"]):
        raise EyeError(f"eye: {path} compares bits beyond the {len(run['victim_bits'])} sent")
    if run["eye_height_mv"] <= 0:
        raise EyeError(f"eye: {path} has no open transistor eye to compare with")
    return run


# EYE

def longest_run(flags):
    """(first, length) of the longest run of true flags, not wrapping; the first run wins a tie."""
    best, length = (0, 0), 0
    for index, flag in enumerate(flags):
        length = length + 1 if flag else 0
        if length > best[1]:
            best = (index - length + 1, length)
    return best


def eye_at(values, bits, vref, bins=BINS):
    """values[k, n] is the input when bit n is sampled (k - bins/2) / bins UI after its start,
    for k = 0 .. 2 bins - 1. The centre is the middle of the longest run of phases open at vref,
    the height the largest opening within half a UI of it, and the width that run in UI."""
    values = np.asarray(values, float)
    bits = np.asarray(bits, bool)
    ones, zeros = values[:, bits], values[:, ~bits]
    lowest_one = ones.min(axis=1) if ones.size else np.full(len(values), np.inf)
    highest_zero = zeros.max(axis=1) if zeros.size else np.full(len(values), -np.inf)
    heights = lowest_one - highest_zero
    first, length = longest_run((lowest_one > vref) & (highest_zero < vref))
    if length == 0:
        return 0.0, 0.0
    middle = first + (length - 1) / 2
    low = max(0, math.ceil(middle - bins / 2))
    high = min(len(heights) - 1, math.floor(middle + bins / 2))
    return float(np.max(heights[low:high + 1])), length / bins


def superposition_eye(params, run):
    channel = Channel(params)
    ui = params["ui_ps"]
    first, count = int(run["compared_first_bit"]), int(run["compared_bits"])
    victim = np.asarray(run["victim_bits"])
    aggr1, aggr3 = np.asarray(run["aggr1_bits"]), np.asarray(run["aggr3_bits"])

    # The aggressors' bits are placed on the victim's time axis by their own launch times.
    shift = run["victim_first_bit_ps"] - run["aggr_first_bit_ps"]

    def line(times):
        try:
            value = channel.superpose(victim, "victim", times)
            for bits, name in ((aggr1, "aggr1"), (aggr3, "aggr3")):
                value = value + channel.superpose(bits, name, times + shift)
        except RuntimeError:
            raise EyeError("eye: the compared window reaches past the bits that were sent") from None
        return value

    # BIT BOUNDARIES AT THE SLICER
    # As the lane bench does, from the circular mean of the vref crossings over the compared bits.
    span = (first + np.arange(count * BINS) / BINS) * ui
    wave = line(span) - params["vref_v"]
    found = np.nonzero(np.sign(wave[:-1]) != np.sign(wave[1:]))[0]
    if len(found) < 4:
        raise EyeError("eye: the model waveform hardly crosses vref over the compared bits")
    crossings = span[found] + wave[found] / (wave[found] - wave[found + 1]) * (ui / BINS)
    phase = circular_mean(crossings, ui)
    peak = np.argmax(params["pulse_v"]) * params["step_ps"]
    start = phase + ui * round((peak - ui / 2 - phase) / ui)

    offsets = (np.arange(2 * BINS) - BINS / 2) / BINS * ui
    bits = np.arange(first, first + count)
    values = line(start + bits * ui + offsets[:, None])
    return eye_at(values, victim[first:first + count], params["vref_v"])


def error_pct(model, transistor):
    return abs(model - transistor) / transistor * 100


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model.eye FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        params = load(folder / "params.json")
        run = read_lane_run(folder / "lane_run.json")
    except (ParamsError, EyeError) as error:
        print(error, file=sys.stderr)
        return 1
    height, width = superposition_eye(params, run)
    print(f"model_eye_height_mv = {height * 1e3:.6g}")
    print(f"model_eye_width_ui = {width:.6g}")
    print(f"model_eye_err_pct = {error_pct(height * 1e3, run['eye_height_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
