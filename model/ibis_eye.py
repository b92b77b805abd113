import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from .build import DF_HZ, PAD_F, PULSE_UI, STEP_PS, far_end_transfer, pulse_from_transfer
from .eye import EyeError, error_pct, read_lane_run, superposition_eye

ROOT = Path(__file__).resolve().parents[1]
IBIS_FILE = ROOT / "ibis" / "norvane.ibs"
MODEL = "txdrv"
COLUMNS = {"tt": 0, "ss": 1, "ff": 2}  # typ, min, max
NEAR_PORTS = (0, 1, 2)


class IbisError(ValueError):
    pass


# IBIS FILE

def _number(text, where):
    suffixes = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[a-zA-Z]*", text)
    if not match:
        raise IbisError(f"ibis: {where}: '{text}' is not a number")
    value = float(match.group(1)) * suffixes.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise IbisError(f"ibis: {where}: '{text}' is not finite")
    return value


def _sections(path):
    """The [Model] block of MODEL as a list of (keyword, lines), comments stripped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise IbisError(f"ibis: cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise IbisError(f"ibis: {path} is not text") from None
    sections, current, inside = [], None, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        keyword = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
        if keyword:
            name = keyword.group(1).strip().lower().replace("_", " ")
            if name == "model":
                inside = keyword.group(2).strip() == MODEL
            elif name in ("component", "end", "model selector", "submodel"):
                inside = False
            if inside:
                rest = keyword.group(2).strip()
                current = (name, [(number, rest)] if rest and name != "model" else [], number)
                sections.append(current)
            continue
        if inside and current is not None:
            current[1].append((number, line))
    if not sections:
        raise IbisError(f"ibis: {path} has no [Model] {MODEL}")
    return sections


def _table(lines, width, where):
    rows = []
    for number, line in lines:
        fields = line.split()
        if "=" in line:
            continue
        if len(fields) != width:
            raise IbisError(f"ibis: {where} line {number} has {len(fields)} columns, not {width}")
        rows.append([_number(field, f"{where} line {number}") for field in fields])
    if len(rows) < 2:
        raise IbisError(f"ibis: {where} holds {len(rows)} rows")
    return np.array(rows)


def _subparameters(lines, where):
    values = {}
    for number, line in lines:
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            values[name.lower()] = _number(value, f"{where} line {number}")
    return values


def read_ibis(path, corner):
    """Tables and values of one column (tt typ, ss min, ff max) of MODEL."""
    if corner not in COLUMNS:
        raise IbisError(f"ibis: no IBIS column for corner '{corner}'")
    column = 1 + COLUMNS[corner]
    sections = _sections(path)
    model = {"waveforms": {}}
    for name, lines, number in sections:
        where = f"{path} [{name}] at line {number}"
        if name == "model":
            for line_number, line in lines:
                fields = line.split()
                if fields[0].lower() == "c_comp":
                    if len(fields) != 4:
                        raise IbisError(f"ibis: {where}: C_comp needs typ, min and max")
                    model["c_comp"] = _number(fields[column], f"{path} line {line_number}")
        elif name == "voltage range":
            fields = lines[0][1].split() if lines else []
            if len(fields) != 3:
                raise IbisError(f"ibis: {where} needs typ, min and max")
            model["vdd"] = _number(fields[column - 1], where)
        elif name in ("pulldown", "pullup"):
            table = _table(lines, 4, where)
            model[name] = (table[:, 0], table[:, column])
        elif name in ("rising waveform", "falling waveform"):
            table = _table(lines, 4, where)
            settings = _subparameters(lines, where)
            suffix = {1: "", 2: "_min", 3: "_max"}[column]
            if "r_fixture" not in settings or "v_fixture" not in settings:
                raise IbisError(f"ibis: {where} has no R_fixture or V_fixture")
            fixture = settings.get("v_fixture" + suffix, settings["v_fixture"])
            edge = name.split()[0]
            model["waveforms"].setdefault(edge, []).append(
                {"time": table[:, 0], "v": table[:, column], "r_fixture": settings["r_fixture"],
                 "v_fixture": fixture, "c_fixture": settings.get("c_fixture", 0.0)})
    for key in ("c_comp", "vdd", "pulldown", "pullup"):
        if key not in model:
            raise IbisError(f"ibis: {path} [Model] {MODEL} has no {key}")
    for edge in ("rising", "falling"):
        if not model["waveforms"].get(edge):
            raise IbisError(f"ibis: {path} [Model] {MODEL} has no {edge} waveform")
    if model["c_comp"] <= 0 or model["vdd"] <= 0:
        raise IbisError(f"ibis: {path} C_comp and [Voltage Range] must be positive")
    return model


# DRIVER FROM THE TABLES

def slope_resistance(voltage, current, at, span=0.05):
    """dV/dI of a V-I table over +-span/2 about `at`."""
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if at - span / 2 < voltage[0] or at + span / 2 > voltage[-1]:
        raise IbisError(f"ibis: the V-I table does not reach {at:.3f} V")
    delta = np.interp(at + span / 2, voltage, current) - np.interp(at - span / 2, voltage, current)
    if delta == 0:
        raise IbisError(f"ibis: the V-I table is flat at {at:.3f} V")
    return abs(span / delta)


def output_resistance(model):
    """Mean of the pull-down and pull-up slopes with the pin at mid-supply, where the data crosses vref."""
    middle = model["vdd"] / 2
    down = slope_resistance(*model["pulldown"], middle)
    up = slope_resistance(*model["pullup"], model["vdd"] - middle)
    return (down + up) / 2


def source_step(waveform, resistance, c_comp, rising):
    """Thevenin source behind `resistance` that gives the fixture waveform with C_comp at the pad,
    as a 0 to 1 step on the waveform's own time axis."""
    time, v = waveform["time"], waveform["v"]
    if np.any(np.diff(time) <= 0):
        raise IbisError("ibis: a waveform's times do not increase")
    current = (v - waveform["v_fixture"]) / waveform["r_fixture"] + (c_comp + waveform["c_fixture"]) * np.gradient(v, time)
    source = v + resistance * current
    swing = source[-1] - source[0]
    if (swing <= 0) == rising:
        raise IbisError(f"ibis: a {'rising' if rising else 'falling'} waveform moves the wrong way")
    return time, (source - source[0]) / swing


def crossing(time, step, level=0.5):
    above = np.nonzero(step >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise IbisError("ibis: a waveform starts past its mid-point")
    k = above[0]
    return time[k - 1] + (level - step[k - 1]) / (step[k] - step[k - 1]) * (time[k] - time[k - 1])


def edge_model(model, resistance):
    """Mean rising step, each edge moved to the mean mid-point time, and the rise minus fall skew (s)."""
    steps = {}
    for edge in ("rising", "falling"):
        shapes = []
        for waveform in model["waveforms"][edge]:
            time, step = source_step(waveform, resistance, model["c_comp"], edge == "rising")
            shapes.append((time, step))
        time = shapes[0][0]
        steps[edge] = (time, np.mean([np.interp(time, t, s) for t, s in shapes], axis=0))
    rise_mid, fall_mid = (crossing(*steps[edge]) for edge in ("rising", "falling"))
    middle = (rise_mid + fall_mid) / 2
    time = steps["rising"][0]
    shape = np.mean([np.interp(time, t - mid + middle, s, left=0.0, right=1.0)
                     for (t, s), mid in ((steps["rising"], rise_mid), (steps["falling"], fall_mid))], axis=0)
    return time, shape, rise_mid - fall_mid


def step_spectrum(time, shape, frequencies):
    """Spectrum of the derivative of the step, taken as linear between its samples."""
    rise, span = np.diff(shape), np.diff(time)
    middle = time[:-1] + span / 2
    frequencies = np.asarray(frequencies, float)[:, None]
    return (np.sinc(frequencies * span) * np.exp(-2j * np.pi * frequencies * middle)) @ rise


# CHANNEL

def read_channel(folder, cscale, c_comp):
    """Y of the run's six-port at DC and on the model's grid, with the near-end pads of the
    model replaced by C_comp (the pad cell is inside the IBIS model)."""
    path = Path(folder) / "channel.s6p"
    if not path.exists():
        raise IbisError(f"ibis: no {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise IbisError(f"ibis: cannot read {path}: {error}") from None
    frequencies = network.f
    expected = np.arange(1, len(frequencies) + 1) * DF_HZ
    if network.nports != 6 or len(frequencies) < 2 or not np.allclose(frequencies, expected, rtol=1e-9):
        raise IbisError(f"ibis: {path} is not a six-port on the model's {DF_HZ / 1e9:g} GHz grid")
    y = network.y
    if not np.all(np.isfinite(y)):
        raise IbisError(f"ibis: {path} holds values that are not finite")

    # Y is real and even at DC, so its first two bins give it to second order.
    y_dc = (4 * y[0].real - y[1].real) / 3
    y = np.concatenate([y_dc[None], y], axis=0)
    omega = 2 * np.pi * np.concatenate([[0.0], frequencies])
    for port in NEAR_PORTS:
        y[:, port, port] += 1j * omega * (c_comp - PAD_F * cscale)
    return y


# EYE

def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise IbisError(f"ibis: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise IbisError(f"ibis: {path} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise IbisError(f"ibis: {path} does not hold an object")
    return data


def number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise IbisError(f"ibis: {path} key '{key}' is {value!r}, not a positive number")
    return float(value)


def ibis_params(folder, ibis_file):
    """Parameters in the link model's form with the pulses made by the IBIS driver."""
    folder = Path(folder)
    characterisation = read_json(folder / "characterisation.json")
    corner = characterisation.get("corner")
    if not isinstance(corner, str):
        raise IbisError(f"ibis: {folder / 'characterisation.json'} names no corner")
    cscale = number(characterisation, "cscale", folder / "characterisation.json")
    run_params = read_json(folder / "params.json")
    ui_ps = number(run_params, "ui_ps", folder / "params.json")
    vref = number(run_params, "vref_v", folder / "params.json")

    model = read_ibis(ibis_file, corner)
    resistance = output_resistance(model)
    time, shape, skew = edge_model(model, resistance)
    y = read_channel(folder, cscale, model["c_comp"])
    frequencies = np.arange(len(y)) * DF_HZ
    edge = step_spectrum(time, shape, frequencies)

    ui = ui_ps * 1e-12
    shape_args = dict(df=DF_HZ, step=STEP_PS * 1e-12, length=PULSE_UI * ui, width=ui, edge=0.0, amplitude=model["vdd"])
    from_aggr1, from_victim, from_aggr3 = (transfer * edge for transfer in far_end_transfer(y, resistance))
    return {
        "corner": corner,
        "ui_ps": ui_ps,
        "step_ps": STEP_PS,
        "vref_v": vref,
        "driver_rout_ohm": resistance,
        "c_comp_f": model["c_comp"],
        "pulse_v": list(pulse_from_transfer(from_victim, **shape_args)),
        "crosstalk_v": {"aggr1": list(pulse_from_transfer(from_aggr1, **shape_args)),
                        "aggr3": list(pulse_from_transfer(from_aggr3, **shape_args))},
        "tx_dcd_ps": 0.0,
        "tx_skew_ps": skew * 1e12,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.ibis_eye")
    parser.add_argument("folder")
    parser.add_argument("--ibis", default=str(IBIS_FILE), help="IBIS file (default: the committed one)")
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    try:
        run = read_lane_run(folder / "lane_run.json")
        params = ibis_params(folder, options.ibis)
        height, width = superposition_eye(params, run)
    except (IbisError, EyeError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"ibis_rout_ohm = {params['driver_rout_ohm']:.6g}")
    print(f"ibis_skew_ps = {params['tx_skew_ps']:.6g}")
    print(f"ibis_eye_height_mv = {height * 1e3:.6g}")
    print(f"ibis_eye_width_ui = {width:.6g}")
    print(f"ibis_eye_err_pct = {error_pct(height * 1e3, run['eye_height_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
