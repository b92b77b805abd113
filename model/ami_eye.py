import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

BINS = 64
CODES = 64
PRBS_PERIOD = 127
SAMPLES_PER_UI = 64
BITS_PER_WORD = 16
LOCK_WINDOW_UI = 0.1
SETTLED_FRACTION = 0.25
ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "ami" / "norvane_rx.so"
AMI_FILE = ROOT / "ami" / "norvane_rx.ami"
COLUMNS = ("time", "v(xlane.xrx.sin)", "v(vref)", "v(xlane.clkd0)")


class AmiEyeError(ValueError):
    pass


# INPUTS

def read_table(path, columns=COLUMNS):
    """Named columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise AmiEyeError(f"ami_eye: cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise AmiEyeError(f"ami_eye: {path} holds a line that is not numbers ({error})") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise AmiEyeError(f"ami_eye: {path} has no column {', '.join(missing)}")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise AmiEyeError(f"ami_eye: {path} holds {rows.shape[0]} rows of {rows.shape[1]} values "
                          f"under {len(header)} names")
    table = {name: rows[:, header.index(name)] for name in columns}
    if not np.all(np.isfinite(rows[:, [header.index(name) for name in columns]])):
        raise AmiEyeError(f"ami_eye: {path} holds a value that is not finite")
    if np.any(np.diff(table["time"]) <= 0):
        raise AmiEyeError(f"ami_eye: the time column of {path} does not rise")
    return table


def _number(run, key, path):
    value = run.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AmiEyeError(f"ami_eye: {path} key '{key}' is {value!r}, not a number")
    return value


def read_lane_run(path):
    path = Path(path)
    try:
        run = json.loads(path.read_text())
    except OSError as error:
        raise AmiEyeError(f"ami_eye: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise AmiEyeError(f"ami_eye: {path} is not JSON ({error})") from None
    if not isinstance(run, dict):
        raise AmiEyeError(f"ami_eye: {path} does not hold an object")
    bits = run.get("victim_bits")
    if not isinstance(bits, list) or not bits or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise AmiEyeError(f"ami_eye: {path} key 'victim_bits' is not a list of bits")
    for key in ("sin_first_bit_ps", "compared_first_bit", "compared_bits", "eye_height_mv", "code"):
        _number(run, key, path)
    first, count, code = run["compared_first_bit"], run["compared_bits"], run["code"]
    if int(first) != first or int(count) != count or first < 0 or count < PRBS_PERIOD + 1:
        raise AmiEyeError(f"ami_eye: {path} compares {count} bits from {first}, "
                          f"and the loop input needs one whole PRBS7 period")
    if first + count > len(bits):
        raise AmiEyeError(f"ami_eye: {path} compares bits beyond the {len(bits)} sent")
    if int(code) != code or not 0 <= code < CODES:
        raise AmiEyeError(f"ami_eye: {path} code {code} is not a code from 0 to 63")
    if run["eye_height_mv"] <= 0:
        raise AmiEyeError(f"ami_eye: {path} has no open transistor eye to compare with")
    span = bits[int(first):int(first) + PRBS_PERIOD + 1]
    if span[0] != span[PRBS_PERIOD]:
        raise AmiEyeError(f"ami_eye: the compared bits of {path} do not repeat after 127 bits")
    return run


def read_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise AmiEyeError(f"ami_eye: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise AmiEyeError(f"ami_eye: {path} is not JSON ({error})") from None
    if not isinstance(params, dict):
        raise AmiEyeError(f"ami_eye: {path} does not hold an object")
    ui = _number(params, "ui_ps", path)
    aperture = _number(params, "sampling_offset_ps", path)
    if ui <= 0:
        raise AmiEyeError(f"ami_eye: {path} UI is {ui} ps")
    return ui, aperture


# EYE

def opening(times, values, bits, start, phase, ui):
    """Lowest one less highest zero when bit n is sampled at start + (n + phase) ui."""
    bits = np.asarray(bits, bool)
    if bits.all() or not bits.any():
        raise AmiEyeError("ami_eye: the bits hold no ones or no zeros")
    instants = start + (np.arange(len(bits)) + phase) * ui
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise AmiEyeError("ami_eye: the bits run outside the record")
    sampled = np.interp(instants, times, values)
    return float(sampled[bits].min() - sampled[~bits].max())


def eye_centre(times, values, bits, start, ui, vref, bins=BINS):
    """As the lane bench measures it: phases from half a UI before each bit to half a UI
    after it, the centre in the middle of the longest run open at vref and the height the
    largest opening within half a UI of it. Returns (height, centre phase in UI)."""
    bits = np.asarray(bits, bool)
    phases = (np.arange(2 * bins) - bins / 2) / bins
    if start + (phases[0]) * ui < times[0] or start + (len(bits) + phases[-1]) * ui > times[-1]:
        raise AmiEyeError("ami_eye: the bits run outside the record")
    instants = start + (np.arange(len(bits))[None, :] + phases[:, None]) * ui
    sampled = np.interp(instants, times, values)
    lowest_one = sampled[:, bits].min(axis=1)
    highest_zero = sampled[:, ~bits].max(axis=1)
    flags = (lowest_one > vref) & (highest_zero < vref)
    best, length = (0, 0), 0
    for index, flag in enumerate(flags):
        length = length + 1 if flag else 0
        if length > best[1]:
            best = (index - length + 1, length)
    if best[1] == 0:
        raise AmiEyeError("ami_eye: the transistor eye is closed at vref")
    middle = best[0] + (best[1] - 1) / 2
    low = max(0, math.ceil(middle - bins / 2))
    high = min(len(phases) - 1, math.floor(middle + bins / 2))
    heights = lowest_one - highest_zero
    return float(np.max(heights[low:high + 1])), float((middle - bins / 2) / bins)


def circular_mean(values, span):
    angles = 2 * np.pi * np.asarray(values, float) / span
    return float(np.mod(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * span, span))


def wrap(value, span):
    """value into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


def code_offset(code, reference):
    """Code difference modulo 32 codes (one UI), as the lane bench takes it."""
    return (code - reference + 16) % 32 - 16


# LOOP INPUT

def loop_input(table, run, ui_ps, periods):
    """One PRBS7 period of the compared span, from the middle of the first compared bit,
    repeated. Returns the samples, their interval (ps) and the span's start (ps)."""
    start = run["sin_first_bit_ps"] + (run["compared_first_bit"] + 0.5) * ui_ps
    times = table["time"] * 1e12
    if start < times[0] or start + PRBS_PERIOD * ui_ps > times[-1]:
        raise AmiEyeError("ami_eye: the compared span runs outside lane.txt")
    step = ui_ps / SAMPLES_PER_UI
    one = np.interp(start + np.arange(PRBS_PERIOD * SAMPLES_PER_UI) * step, times, table["v(xlane.xrx.sin)"])
    return np.tile(one, periods), step, start


def d0_instants(table, aperture_ps, span_from, span_to):
    """Sampling instants of D0 (clkd0 rising through its mid level, plus the aperture) in ps."""
    times = table["time"] * 1e12
    clock = table["v(xlane.clkd0)"]
    level = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 0.1:
        raise AmiEyeError("ami_eye: clkd0 does not toggle in lane.txt")
    rising = np.nonzero((clock[:-1] <= level) & (clock[1:] > level))[0]
    edges = times[rising] + (level - clock[rising]) / (clock[rising + 1] - clock[rising]) * (
        times[rising + 1] - times[rising])
    instants = edges + aperture_ps
    instants = instants[(instants >= span_from) & (instants < span_to)]
    if len(instants) < 8:
        raise AmiEyeError("ami_eye: clkd0 has fewer than 8 edges over the compared bits")
    return instants


# AMI RUN

def run_ami(library, ami_file, wave, step_ps, ui_ps, settings):
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    try:
        configurator = AMIParamConfigurator(Path(ami_file).read_text())
    except OSError as error:
        raise AmiEyeError(f"ami_eye: cannot read {ami_file}: {error.strerror}") from None
    if configurator.ami_parsing_errors:
        raise AmiEyeError(f"ami_eye: {ami_file}: {configurator.ami_parsing_errors[0]}")
    parameters = dict(configurator.input_ami_params)
    unknown = set(settings) - set(parameters)
    if unknown:
        raise AmiEyeError(f"ami_eye: {ami_file} has no parameter {', '.join(sorted(unknown))}")
    parameters.update(settings)
    try:
        model = AMIModel(str(library))
    except OSError as error:
        raise AmiEyeError(f"ami_eye: cannot load {library}: {error}") from None

    # The input is already the slicer-input waveform, so the channel ahead of the model is a unit impulse.
    impulse = np.zeros(4 * SAMPLES_PER_UI)
    impulse[0] = 1.0 / (step_ps * 1e-12)
    initializer = AMIModelInitializer(parameters, info_params=configurator.info_ami_params)
    initializer.sample_interval = step_ps * 1e-12
    initializer.bit_time = ui_ps * 1e-12
    initializer.channel_response = impulse
    model.initialize(initializer)
    message = model.msg.decode() if model.msg else ""
    if "error" in message:
        raise AmiEyeError(f"ami_eye: AMI_Init: {message}")
    if not np.allclose(np.asarray(model.initOut), impulse):
        raise AmiEyeError("ami_eye: AMI_Init changed the impulse response")

    bits = len(wave) // SAMPLES_PER_UI
    wave_out, clock_times, outputs = model.getWave(np.asarray(wave, float), bits_per_call=bits)
    if not np.array_equal(wave_out, wave):
        raise AmiEyeError("ami_eye: AMI_GetWave changed the waveform")
    clock_times = np.asarray(clock_times, float)
    end = np.nonzero(clock_times == -1.0)[0]
    clock_times = clock_times[:end[0]] if len(end) else clock_times
    if len(clock_times) < BITS_PER_WORD * 64:
        raise AmiEyeError(f"ami_eye: AMI_GetWave gave only {len(clock_times)} clock times")
    return clock_times, outputs[-1] if outputs else "", message


def read_outputs(text):
    fields = {}
    for part in text.replace(")", " ").split("(")[2:]:
        words = part.split()
        if len(words) == 2:
            fields[words[0]] = words[1]
    return fields


def settle(instants_ps, ui_ps, code0_ps):
    """Settled phase (mod UI), the codes the D0 instants imply, and the first core word
    after which every data sample stays within LOCK_WINDOW_UI of the settled phase."""
    period = 2 * ui_ps
    tail = instants_ps[int(len(instants_ps) * (1 - SETTLED_FRACTION)):]
    phase = circular_mean(tail, ui_ps)
    away = np.abs(wrap(instants_ps - phase, ui_ps)) > LOCK_WINDOW_UI * ui_ps
    outside = np.nonzero(away)[0]
    lock_words = 0 if len(outside) == 0 else int(outside[-1] // BITS_PER_WORD) + 1
    d0 = instants_ps[0::2]
    cycles = np.arange(len(d0))
    codes = np.mod(np.round((d0 - code0_ps - cycles * period) / (period / CODES)), CODES).astype(int)
    settled = codes[int(len(codes) * (1 - SETTLED_FRACTION)):]
    return phase, settled, lock_words


# MAIN

def measure(folder, library=LIBRARY, ami_file=AMI_FILE, periods=PRBS_PERIOD, start_code=None):
    folder = Path(folder)
    run = read_lane_run(folder / "lane_run.json")
    ui_ps, aperture_ps = read_params(folder / "params.json")
    table = read_table(folder / "lane.txt")

    first, count = int(run["compared_first_bit"]), int(run["compared_bits"])
    bits = run["victim_bits"][first:first + count]
    times = table["time"] * 1e12
    sin = table["v(xlane.xrx.sin)"]
    bit_start = run["sin_first_bit_ps"] + first * ui_ps
    span_to = bit_start + count * ui_ps
    inside = (times >= bit_start) & (times <= span_to)
    vref = float(np.mean(table["v(vref)"][inside]))

    # TRANSISTOR EYE AND THE RTL'S SAMPLING PHASE
    best_height, centre = eye_centre(times, sin, bits, bit_start, ui_ps, vref)
    wave, step_ps, span_start = loop_input(table, run, ui_ps, periods)
    rtl_instants = d0_instants(table, aperture_ps, bit_start, span_to)
    rtl_phase = circular_mean(rtl_instants - span_start, 2 * ui_ps)
    rtl_code = int(run["code"])
    code0_ps = float(np.mod(rtl_phase - rtl_code * 2 * ui_ps / CODES, 2 * ui_ps))
    if start_code is None:
        start_code = (rtl_code + CODES // 4) % CODES

    # AMI LOOP
    settings = {"start_code": int(start_code), "vref": vref, "code0_ps": code0_ps}
    clock_times, outputs, message = run_ami(library, ami_file, wave, step_ps, ui_ps, settings)
    instants = clock_times * 1e12 + ui_ps / 2
    phase, codes, lock_words = settle(instants, ui_ps, code0_ps)
    values, counts = np.unique(codes, return_counts=True)
    settled_code = int(values[np.argmax(counts)])

    # EYE AT THE AMI PHASE
    in_bit = float(np.mod(span_start + phase - bit_start, ui_ps)) / ui_ps
    sample_phase = centre + wrap(in_bit - centre, 1.0)
    height = opening(times, sin, bits, bit_start, sample_phase, ui_ps)
    rtl_in_bit = float(np.mod(span_start + rtl_phase - bit_start, ui_ps)) / ui_ps
    fields = read_outputs(outputs)
    return {
        "ami_eye_height_mv": height * 1e3,
        "ami_eye_err_pct": abs(height * 1e3 - run["eye_height_mv"]) / run["eye_height_mv"] * 100,
        "transistor_eye_height_mv": run["eye_height_mv"],
        "best_phase_eye_height_mv": best_height * 1e3,
        "ami_sample_phase_ui": sample_phase,
        "ami_sample_offset_ui": wrap(sample_phase - centre, 1.0),
        "rtl_sample_offset_ui": wrap(rtl_in_bit - centre, 1.0),
        "ami_start_code": int(start_code),
        "ami_settled_code": settled_code,
        "ami_loop_code": int(fields.get("code", -1)),
        "rtl_code": rtl_code,
        "ami_code_offset": code_offset(settled_code, rtl_code),
        "ami_dither_codes": int(np.ptp(np.unwrap(codes, period=CODES))),
        "ami_lock_words": lock_words,
        "ami_acquire_words": int(fields.get("acquire_words", -1)),
        "ami_quarter_turns": int(fields.get("quarter_turns", -1)),
        "ami_words": int(fields.get("words", -1)),
        "ami_state": fields.get("state", "unknown"),
        "ami_message": message,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.ami_eye")
    parser.add_argument("folder")
    parser.add_argument("--library", default=str(LIBRARY))
    parser.add_argument("--ami", default=str(AMI_FILE))
    parser.add_argument("--periods", type=int, default=PRBS_PERIOD)
    parser.add_argument("--start-code", type=int)
    args = parser.parse_args(argv)
    if args.periods < 16:
        print("ami_eye: --periods must be 16 or more", file=sys.stderr)
        return 2
    if args.start_code is not None and not 0 <= args.start_code < CODES:
        print("ami_eye: --start-code must be a code from 0 to 63", file=sys.stderr)
        return 2
    try:
        result = measure(args.folder, args.library, args.ami, args.periods, args.start_code)
    except AmiEyeError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
