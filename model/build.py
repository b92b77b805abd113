import argparse
import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from .params import SLICERS, validate

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "build" / "channel" / "trace3.sp"
PORTS = ("n1", "n2", "n3", "f1", "f2", "f3")  # near ends, then far ends; line 2 is the victim
PAD_F = 150e-15
Z0 = 50.0

STEP_PS = 0.5
DF_HZ = 0.25e9
F_MAX_HZ = 160e9
PULSE_UI = 16

VOTE_LAG_CYCLES = 2
TX_JITTER_PP_PS = 3.1  # transmit DCD and jitter budget (0.05 UI) until the lane bench measures it
DRIVER_EDGE_PS = 12.0  # 10-90 % at the pad, used when the characterisation has none

CHARACTERISATION_NUMBERS = ("vdd", "temp", "rscale", "cscale", "cwire", "ui_ps", "data_delay_ps",
                            "sampling_offset_ps", "driver_rout_up_ohm", "driver_rout_down_ohm",
                            "vref_v", "slicer_noise_mv", "clock_xtalk_pp_ps")
SPACING = Path(__file__).resolve().parent / "params" / "interp_spacing.json"


class BuildError(RuntimeError):
    pass


# INPUTS

def read_characterisation(folder):
    path = Path(folder) / "characterisation.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise BuildError(f"build: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BuildError(f"build: {path} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise BuildError(f"build: {path} does not hold an object")
    for key in ("corner", "process"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise BuildError(f"build: {path} has no '{key}'")
    optional = tuple(key for key in ("driver_edge_ps", "tx_dcd_ps", "tx_skew_ps") if key in data)
    for key in CHARACTERISATION_NUMBERS + optional:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BuildError(f"build: {path} key '{key}' is {value!r}, not a number")
    if data["clock_xtalk_pp_ps"] < 0:
        raise BuildError(f"build: {path} key 'clock_xtalk_pp_ps' is negative")
    for key in ("rscale", "cscale", "ui_ps", "driver_rout_up_ohm", "driver_rout_down_ohm", "vdd", "vref_v"):
        if data[key] <= 0:
            raise BuildError(f"build: {path} key '{key}' must be positive")
    if not isinstance(data.get("slicer_threshold_mv"), dict):
        raise BuildError(f"build: {path} has no 'slicer_threshold_mv' object")
    if not isinstance(data.get("slicer_threshold_below_mv", {}), dict):
        raise BuildError(f"build: {path} key 'slicer_threshold_below_mv' is not an object")
    return data


def slicer_thresholds(data):
    """Measured thresholds, with each code that read 1 over the whole search placed at the
    bottom of the search (its threshold lies there or lower)."""
    below = data.get("slicer_threshold_below_mv", {})
    overlap = set(below) & set(data["slicer_threshold_mv"])
    if overlap:
        raise BuildError(f"build: trim codes {sorted(overlap)} are both measured and below the search")
    return {**data["slicer_threshold_mv"], **below}, sorted(below, key=lambda code: int(code) if code.isdigit() else -1)


def read_spacing(corner, path=SPACING):
    """Worst D0 to E0 or D0 to D1 spacing error under mismatch at a corner, in ps."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise BuildError(f"build: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BuildError(f"build: {path} is not JSON ({error})") from None
    entry = data.get(corner) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise BuildError(f"build: {path} has no spacing for corner '{corner}'")
    value = entry.get("worst_ps")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BuildError(f"build: {path} worst_ps at '{corner}' is {value!r}, not a spacing")
    return float(value), f"{path.name} at {corner}, {data.get('run', 'run not named')}"


def read_clock_delays(folder):
    path = Path(folder) / "clock_delays.csv"
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise BuildError(f"build: cannot read {path}: {error.strerror}") from None
    header = ["code"] + [f"{slicer}_ps" for slicer in SLICERS]
    if not rows or [cell.strip() for cell in rows[0]] != header:
        raise BuildError(f"build: {path} must start with the header {','.join(header)}")
    body = [row for row in rows[1:] if row]
    if len(body) != 64:
        raise BuildError(f"build: {path} has {len(body)} codes, not 64")
    delays = {slicer: [] for slicer in SLICERS}
    for expected, row in enumerate(body):
        try:
            values = [float(cell) for cell in row]
        except ValueError:
            raise BuildError(f"build: {path} row {expected + 2} is not numbers: {row}") from None
        if len(values) != 5 or values[0] != expected or not all(map(math.isfinite, values)):
            raise BuildError(f"build: {path} row {expected + 2} is not code {expected} with four delays")
        for slicer, value in zip(SLICERS, values[1:]):
            delays[slicer].append(value)
    return delays


# NGSPICE

def run_ngspice(folder, name, deck, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice can stop on a netlist error and still exit with 0
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M) or "no simulations run" in log:
        raise BuildError(f"build: ngspice failed on {folder / name}.sp\n{log[-1500:]}")
    arrays = []
    for output in outputs:
        path = folder / output
        if not path.exists() or path.stat().st_size == 0:
            raise BuildError(f"build: ngspice wrote no {path}\n{log[-1500:]}")
        arrays.append(np.loadtxt(path, ndmin=2))
    return arrays


def port_admittance(folder, include, subckt, scales, frequencies, pad_f=PAD_F):
    """Y matrix of the six-port channel with its pads, one ngspice .ac and op per driven port.

    Returns (Y at DC, Y at each frequency), port order as PORTS."""
    rscale, cscale = scales
    count = len(frequencies)
    columns_dc, columns_ac = [], []
    currents = " ".join(f"i(vport{k})" for k in range(6))
    for driven in range(6):
        lines = [f"norvane channel admittance, port {PORTS[driven]} driven",
                 f".param rscale={rscale:.6g} cscale={cscale:.6g}",
                 f".include {include}",
                 f"xchannel {' '.join(PORTS)} 0 {subckt}"]
        for k, port in enumerate(PORTS):
            level = 1 if k == driven else 0
            lines.append(f"vport{k} {port} 0 dc {level} ac {level}")
            if pad_f:
                lines.append(f"cpad{k} {port} 0 {{{pad_f:.6g}*cscale}}")
        lines += [".control", "set num_threads=1", "set wr_singlescale",
                  f"ac lin {count} {frequencies[0]:.10g} {frequencies[-1]:.10g}",
                  f"wrdata ac.txt {currents}", "op", f"wrdata op.txt {currents}", ".endc", ".end", ""]
        ac, op = run_ngspice(Path(folder), f"port{driven}", "\n".join(lines), ["ac.txt", "op.txt"])
        if ac.shape != (count, 13) or not np.allclose(ac[:, 0], frequencies, rtol=1e-6):
            raise BuildError("build: the .ac output does not hold the frequencies asked")
        # a source's current runs into its + node, so the port current is its negative
        columns_ac.append(-(ac[:, 1::2] + 1j * ac[:, 2::2]))
        columns_dc.append(-op[0, 1:7])
    y_dc = np.stack(columns_dc, axis=1)
    y_ac = np.stack(columns_ac, axis=2)
    return y_dc, y_ac


# RESPONSES

def far_end_transfer(y, resistance):
    """Victim far-end voltage over the Thevenin source at each near end.

    Every near end sits behind `resistance` (the victim's driver and the two
    quiet neighbours' drivers) and every far end is open. y is (..., 6, 6)."""
    conductance = np.diag([1 / resistance] * 3 + [0.0] * 3)
    system = y + conductance
    transfers = []
    for near in range(3):
        drive = np.zeros(6, dtype=complex)
        drive[near] = 1 / resistance
        voltages = np.linalg.solve(system, np.broadcast_to(drive, y.shape[:-1])[..., None])[..., 0]
        transfers.append(voltages[..., PORTS.index("f2")])
    return transfers  # from n1, n2, n3


def trapezoid_spectrum(frequencies, width, edge):
    """Unit pulse, 50 % width `width`, 0-100 % edges `edge`, first edge starting at t = 0."""
    centre = edge / 2 + width / 2
    return width * np.sinc(frequencies * width) * np.sinc(frequencies * edge) * np.exp(-2j * np.pi * frequencies * centre)


def pulse_from_transfer(transfer, df, step, length, width, edge, amplitude):
    """Response of `transfer` (bins 0, df, 2 df, ...) to a trapezoid pulse, sampled every `step`."""
    points = int(round(1 / (df * step)))
    frequencies = np.arange(len(transfer)) * df
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[: len(transfer)] = amplitude * transfer * trapezoid_spectrum(frequencies, width, edge)
    response = np.fft.irfft(spectrum, n=points) / step
    return response[: int(round(length / step))]


def source_edge(edge_at_pad, resistance, load):
    """0-100 % ramp of the Thevenin source that gives the measured 10-90 % edge at the pad
    (root-sum-square with the 2.2 RC of the driver into the pad), at least 2 ps."""
    intrinsic = math.sqrt(max(edge_at_pad ** 2 - (2.2 * resistance * load) ** 2, 0.0))
    return max(intrinsic / 0.8, 2e-12)


# BUILD

def build(folder, channel=CHANNEL, subckt="trace3", spacing=SPACING):
    folder = Path(folder)
    data = read_characterisation(folder)
    delays = read_clock_delays(folder)
    clock_spacing, spacing_source = read_spacing(data["corner"], spacing)
    if not Path(channel).exists():
        raise BuildError(f"build: no channel model {channel} (make channel writes it)")

    ui = data["ui_ps"] * 1e-12
    step = STEP_PS * 1e-12
    frequencies = np.arange(1, int(F_MAX_HZ / DF_HZ) + 1) * DF_HZ
    y_dc, y_ac = port_admittance(folder / "channel_ac", Path(channel).resolve(), subckt,
                                 (data["rscale"], data["cscale"]), frequencies)

    # Six-port network, kept beside the parameters
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), y=y_ac, z0=Z0,
                           name=f"channel_{data['corner']}")
    network.write_touchstone(str(folder / "channel"))
    network = skrf.Network(str(folder / "channel.s6p"))
    y = np.concatenate([y_dc[None], network.y], axis=0)

    thresholds, below_search = slicer_thresholds(data)
    resistance = (data["driver_rout_up_ohm"] + data["driver_rout_down_ohm"]) / 2
    measured_edge = "driver_edge_ps" in data
    edge_at_pad = (data["driver_edge_ps"] if measured_edge else DRIVER_EDGE_PS) * 1e-12
    edge = source_edge(edge_at_pad, resistance, PAD_F * data["cscale"])
    from_aggr1, from_victim, from_aggr3 = far_end_transfer(y, resistance)
    length = PULSE_UI * ui
    shape = dict(df=DF_HZ, step=step, length=length, width=ui, edge=edge, amplitude=data["vdd"])

    params = {
        "generator": "python3 -m model.build",
        "characterisation": {key: data[key] for key in ("corner", "process", "vdd", "temp", "rscale", "cscale", "cwire")},
        "corner": data["corner"],
        "ui_ps": data["ui_ps"],
        "step_ps": STEP_PS,
        "vdd_v": data["vdd"],
        "vref_v": data["vref_v"],
        "driver_rout_ohm": resistance,
        "driver_edge_ps": edge_at_pad * 1e12,
        "driver_edge_source": "characterisation" if measured_edge else "estimate",
        "source_ramp_ps": edge * 1e12,
        "pulse_v": [round(v, 7) for v in pulse_from_transfer(from_victim, **shape)],
        "crosstalk_v": {
            "aggr1": [round(v, 7) for v in pulse_from_transfer(from_aggr1, **shape)],
            "aggr3": [round(v, 7) for v in pulse_from_transfer(from_aggr3, **shape)],
        },
        "data_delay_ps": data["data_delay_ps"],
        "sampling_offset_ps": data["sampling_offset_ps"],
        "clock_delays_ps": delays,
        "slicer_threshold_mv": thresholds,
        "slicer_threshold_below_search": below_search,
        "slicer_noise_mv": data["slicer_noise_mv"],
        "tx_jitter_pp_ps": TX_JITTER_PP_PS,
        "tx_jitter_source": "estimate",
        "tx_dcd_ps": data.get("tx_dcd_ps", 0.0),
        "tx_dcd_source": "characterisation" if "tx_dcd_ps" in data else "not characterised, taken as 0",
        "tx_skew_ps": data.get("tx_skew_ps", 0.0),
        "tx_skew_source": "characterisation" if "tx_skew_ps" in data else "not characterised, taken as 0",
        "clock_xtalk_pp_ps": data["clock_xtalk_pp_ps"],
        "clock_spacing_ps": clock_spacing,
        "clock_spacing_source": spacing_source,
        "vote_lag_cycles": VOTE_LAG_CYCLES,
    }
    try:
        validate(params)
    except ValueError as error:
        raise BuildError(f"build: {error}") from None
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def made_by(source, folder, target, run=None, root=ROOT):
    """How a published set was made: the make command and either the run that characterised it
    or the folder it was copied from, relative to the project root."""
    copied = read_characterisation(folder)
    try:
        original = read_characterisation(source)
    except BuildError as error:
        raise BuildError(f"build: the source of the copy is not usable: {error}") from None
    if original != copied:
        raise BuildError(f"build: {Path(source) / 'characterisation.json'} differs from the copy in {folder}")

    command = f"make model-params MODEL_PARAMS={Path(target).stem}"
    if run is not None:
        if not run.strip() or re.search(r"(^|[\s(`'\"=])/", run):
            raise BuildError(f"build: the run must be named without a machine path, not {run!r}")
        return f"{command} from the model bench's characterisation at {copied['corner']} of {run.strip()}"

    # A machine's own folders mean nothing in a committed set.
    try:
        relative = Path(source).resolve().relative_to(Path(root).resolve())
    except ValueError:
        raise BuildError(f"build: {source} lies outside the project, so name its run with --run") from None
    return f"{command} MODEL_CHARACTERISATION={relative.as_posix()}"


def publish(params, origin, folder, target):
    """Copy of the parameters for the logic bench, led by a key naming how it was made."""
    made = {"made_by": origin}
    note = read_characterisation(folder).get("note")
    if note:
        made["characterisation_note"] = note
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(json.dumps({**made, **params}, indent=1) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.build")
    parser.add_argument("folder")
    parser.add_argument("--publish", metavar="FILE")
    parser.add_argument("--source", metavar="FOLDER", help="where the characterisation was copied from")
    parser.add_argument("--run", help="the run that wrote the characterisation, for example "
                                      "'the sign-off run of commit c11642a'")
    options = parser.parse_args(argv)
    try:
        if options.publish:
            origin = made_by(options.source or options.folder, options.folder, options.publish, options.run)
        params = build(options.folder)
        if options.publish:
            publish(params, origin, options.folder, options.publish)
    except BuildError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"wrote {Path(options.folder) / 'params.json'}" + (f" and {options.publish}" if options.publish else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
