import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from .loop import prbs7_sequence
from .params import ParamsError, load, validate
from .report import locked_instants, run_loop
from .stream import Channel, LaneStream, widest_gap_centre

ROOT = Path(__file__).resolve().parents[1]
TIME_CONSTANT_PS = 48.0
MIRROR_JITTER_PS_RMS = 0.4     # as the logic bench's mirror case
DITHER_SETTLE_WORDS = 600
DITHER_WORDS = 2400
DITHER_SEED = 7


class RcParamsError(ValueError):
    pass


# FIRST-ORDER CHANNEL

def step_response(times, amplitude, delay, tau):
    """amplitude * (1 - exp(-(t - delay) / tau)) after the delay, 0 before it."""
    elapsed = np.asarray(times, float) - delay
    return np.where(elapsed > 0, amplitude * (1 - np.exp(-np.clip(elapsed, 0, None) / tau)), 0.0)


def step_slope(times, amplitude, delay, tau):
    elapsed = np.asarray(times, float) - delay
    return np.where(elapsed > 0, amplitude / tau * np.exp(-np.clip(elapsed, 0, None) / tau), 0.0)


def pulse_response(times, amplitude, delay, tau, ui):
    return step_response(times, amplitude, delay, tau) - step_response(times - ui, amplitude, delay, tau)


def crosstalk_response(times, coupling_ps, amplitude, delay, tau, ui):
    """Far-end crosstalk as coupling_ps times the slope of the victim's pulse."""
    return coupling_ps * (step_slope(times, amplitude, delay, tau) - step_slope(times - ui, amplitude, delay, tau))


# WHAT IS TAKEN FROM THE SOURCE SET

def source_step(pulse, step_ps, ui_ps):
    """Step response as the sum of the pulse over every earlier UI."""
    pulse = np.asarray(pulse, float)
    grid = np.arange(len(pulse))
    per_ui = ui_ps / step_ps
    copies = int(math.ceil(len(pulse) / per_ui))
    return sum(np.interp(grid - k * per_ui, grid, pulse, left=0.0) for k in range(copies))


def half_swing_ps(pulse, step_ps, ui_ps):
    """First time at which the step response reaches half its final value."""
    step = source_step(pulse, step_ps, ui_ps)
    half = step[-1] / 2
    above = np.nonzero(step >= half)[0]
    if step[-1] <= 0 or len(above) == 0 or above[0] == 0:
        raise RcParamsError("rc_params: the source pulse has no rising step to take the delay from")
    k = int(above[0])
    return (k - 1 + (half - step[k - 1]) / (step[k] - step[k - 1])) * step_ps


def coupling_ps(crosstalk, pulse, step_ps):
    """Largest crosstalk over the steepest slope of the pulse, in ps."""
    crosstalk = np.asarray(crosstalk, float)
    slope = np.max(np.diff(np.asarray(pulse, float))) / step_ps
    if slope <= 0:
        raise RcParamsError("rc_params: the source pulse never rises")
    return float(crosstalk[np.argmax(np.abs(crosstalk))] / slope)


# DERIVED SET

def derive(source, tau=TIME_CONSTANT_PS):
    """The source set with its pulse and crosstalk taken by a first-order channel of time constant tau."""
    if tau <= 0:
        raise RcParamsError(f"rc_params: time constant {tau} ps is not positive")
    try:
        validate(source)
    except ParamsError as error:
        raise RcParamsError(f"rc_params: source set: {error}") from None
    step_ps, ui_ps = source["step_ps"], source["ui_ps"]
    pulse = source["pulse_v"]
    times = np.arange(len(pulse)) * step_ps

    # DC swing of the source's step, so the cursor sum is kept
    amplitude = float(np.sum(pulse)) * step_ps / ui_ps
    if amplitude <= 0:
        raise RcParamsError("rc_params: the source pulse has no DC swing")

    # half swing at the same time as in the source
    delay = half_swing_ps(pulse, step_ps, ui_ps) - tau * math.log(2)
    if delay < 0:
        raise RcParamsError(f"rc_params: the source reaches half swing before a {tau} ps channel could")

    couplings = {name: coupling_ps(response, pulse, step_ps) for name, response in source["crosstalk_v"].items()}
    # The source is an ideal step. The slow set's 12 ps source ramp would add under 1 % to
    # the channel's 105 ps rise, so it is left out and the responses stay closed forms.
    shape = dict(amplitude=amplitude, delay=delay, tau=tau, ui=ui_ps)
    derived = {key: value for key, value in source.items()
               if key not in ("made_by", "characterisation_note", "source_ramp_ps")}
    derived.update({
        "generator": "python3 -m model.rc_params",
        "channel": {"kind": "first order", "time_constant_ps": tau, "amplitude_v": round(amplitude, 7),
                    "delay_ps": round(delay, 4),
                    "crosstalk_coupling_ps": {name: round(value, 4) for name, value in couplings.items()}},
        "pulse_v": [round(float(v), 7) for v in pulse_response(times, **shape)],
        "crosstalk_v": {name: [round(float(v), 7) for v in crosstalk_response(times, couplings[name], **shape)]
                        for name in couplings},
    })
    try:
        return validate(derived)
    except ParamsError as error:
        raise RcParamsError(f"rc_params: {error}") from None


# BAND AT THE MIRROR

def mirror_band(params):
    """PRBS7 crossings with the neighbours in step: their spread and the widest gap
    inside it (the neutral band at the mirror phase), both in ps."""
    ui = params["ui_ps"]
    bits = prbs7_sequence(127)
    crossings = Channel(params).crossings(bits, params["vref_v"], bits, bits)
    centre, _ = widest_gap_centre(crossings, ui)
    ordered = np.sort(np.mod(crossings - centre, ui))
    return float(ordered[-1] - ordered[0]), float(np.max(np.diff(ordered)))


def dither_pp_ps(params, words=DITHER_WORDS, settle=DITHER_SETTLE_WORDS, seed=DITHER_SEED):
    """Peak-to-peak D0 sampling instant of the loop locked at the eye centre, neighbours in step."""
    centre = LaneStream(params, start_code=0, seed=seed, neighbours="in_step").eye_centre_code()
    codes, stream, _ = run_loop(params, int(round(centre)) % 64, settle + words, seed=seed,
                                jitter_ps_rms=MIRROR_JITTER_PS_RMS)
    return float(np.ptp(locked_instants(stream.clock, "d0", codes[settle:])))


# FILE

def project_path(path):
    """path relative to the project root, so that no machine's folders reach a committed set."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        raise RcParamsError(f"rc_params: {path} lies outside the project") from None


def publish(params, source_path, target, command):
    source = json.loads(Path(source_path).read_text())
    made = {"made_by": command, "source": project_path(source_path), "source_made_by": source.get("made_by", "")}
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(json.dumps({**made, **params}, indent=1) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.rc_params")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--tau-ps", type=float, default=TIME_CONSTANT_PS)
    options = parser.parse_args(argv)
    try:
        params = derive(load(options.source), options.tau_ps)
        spread, band = mirror_band(params)
        dither = dither_pp_ps(params)
    except (ParamsError, RcParamsError) as error:
        print(error, file=sys.stderr)
        return 1
    code_ps = params["ui_ps"] / 32
    print(f"crossing_spread_ps = {spread:.3f}")
    print(f"mirror_band_ps = {band:.3f} ({band / code_ps:.2f} codes)")
    print(f"dither_pp_ps = {dither:.3f} ({dither / code_ps:.2f} codes)")
    if band <= dither:
        print(f"rc_params: the band at the mirror ({band:.2f} ps) is no wider than the loop's dither "
              f"({dither:.2f} ps), so the set would not hold the loop there", file=sys.stderr)
        return 1
    try:
        names = project_path(options.source), project_path(options.target)
    except RcParamsError as error:
        print(error, file=sys.stderr)
        return 1
    command = f"make rc-params: python3 -m model.rc_params {names[0]} {names[1]} --tau-ps {options.tau_ps:g}"
    publish(params, options.source, options.target, command)
    print(f"wrote {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
