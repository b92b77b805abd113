import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "scripts" / "channel.tcl"
UI = 62.5e-12
EDGE = 5e-12


class SimulationError(RuntimeError):
    pass


# HELPERS

def generate(path, *lines):
    return subprocess.run(["tclsh", str(GENERATOR), str(path), *lines], capture_output=True, text=True)


def script_values():
    values = {}
    for line in GENERATOR.read_text().splitlines():
        match = re.match(r"set (\w+)\s+([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_ngspice(workdir, body, channel, data_names):
    """Run one deck around a generated trace and return the arrays that its wrdata lines wrote."""
    deck = workdir / "deck.sp"
    deck.write_text(
        "trace test deck\n"
        ".param rscale=1 cscale=1\n"
        f".include {channel}\n"
        + body
        + "\n.end\n"
    )
    for name in data_names:
        (workdir / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    # ngspice can stop on a netlist error and still exit with 0
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M) or "no simulations run" in log:
        raise SimulationError(log[-2000:])
    arrays = []
    for name in data_names:
        path = workdir / name
        if not path.exists() or path.stat().st_size == 0:
            raise SimulationError(f"ngspice wrote no {name}\n{log[-2000:]}")
        arrays.append(np.loadtxt(path, ndmin=2))
    return arrays


TERMINATIONS = """
rnear1 n1 0 50
rnear3 n3 0 50
rfar1 f1 0 50
rfar3 f3 0 50
rload f2 0 50
x1 n1 n2 n3 f1 f2 f3 0 trace3
"""


def victim_transfer(workdir, channel, frequencies):
    """V(far) over the source voltage, 50 ohm source and load, neighbours in 50 ohm."""
    start, stop, count = frequencies[0], frequencies[-1], len(frequencies)
    body = (
        "vs in 0 dc 1 ac 1\nrs in n2 50\n" + TERMINATIONS
        + ".control\nset num_threads=1\nset wr_singlescale\n"
        + f"ac lin {count} {start:.10g} {stop:.10g}\nwrdata ac.txt v(f2)\n"
        + "op\nwrdata op.txt v(f2)\n.endc"
    )
    ac, op = run_ngspice(workdir, body, channel, ["ac.txt", "op.txt"])
    if not np.allclose(ac[:, 0], frequencies, rtol=1e-6):
        raise SimulationError("ac frequencies differ from those asked")
    return ac[:, 1] + 1j * ac[:, 2], float(op[0, -1])


def trapezoid_spectrum(frequencies, width, edge, centre):
    """Fourier transform of a unit pulse, 50 % width `width`, 0-100 % edges `edge`."""
    return width * np.sinc(frequencies * width) * np.sinc(frequencies * edge) * np.exp(-2j * np.pi * frequencies * centre)


def response_from_spectrum(transfer, df, points):
    """Time response from a one-sided spectrum sampled at k * df, k = 0, 1, ...

    Bins above the given ones are zero. The result is sampled at dt = 1 / (points * df)."""
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[: len(transfer)] = transfer
    dt = 1.0 / (points * df)
    return np.arange(points) * dt, np.fft.irfft(spectrum, n=points) / dt


@pytest.fixture(scope="module")
def channel(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel") / "trace3.sp"
    result = generate(path)
    assert result.returncode == 0, result.stderr
    return path


# KNOWN ANSWERS FOR THE FFT STEP

def test_fft_step_reproduces_a_delayed_scaled_pulse():
    points, df = 8192, 0.25e9
    frequencies = np.arange(points // 2 + 1) * df
    width, centre, delay, gain = UI, 200e-12, 100e-12, 0.5
    spectrum = gain * np.exp(-2j * np.pi * frequencies * delay) * trapezoid_spectrum(frequencies, width, EDGE, centre)
    t, y = response_from_spectrum(spectrum, df, points)

    start = centre + delay - width / 2
    expected = gain * np.clip(np.minimum(t - start + EDGE / 2, start + width + EDGE / 2 - t) / EDGE, 0, 1)
    assert np.max(np.abs(y - expected)) < 0.01 * gain
    assert abs(t[np.argmax(y)] - (centre + delay)) < width / 2


def test_fft_step_matches_a_single_pole():
    points, df = 16384, 0.125e9
    frequencies = np.arange(points // 2 + 1) * df
    tau, width, start = 20e-12, UI, 100e-12
    pole = 1 / (1 + 2j * np.pi * frequencies * tau)
    t, y = response_from_spectrum(pole * trapezoid_spectrum(frequencies, width, 0.0, start + width / 2), df, points)

    charging = (t >= start) & (t < start + width)
    expected = np.where(charging, 1 - np.exp(-(t - start) / tau), 0.0)
    after = t >= start + width
    expected[after] = (1 - np.exp(-width / tau)) * np.exp(-(t[after] - start - width) / tau)
    assert np.max(np.abs(y - expected)) < 0.02


# CHANNEL

def test_victim_loss_at_8_ghz(channel, tmp_path):
    transfer, _ = victim_transfer(tmp_path, channel, np.array([8e9]))
    s21_db = 20 * np.log10(2 * abs(transfer[0]))
    assert -2.6 <= s21_db <= -2.4, s21_db


def test_line_is_rc_dominated_up_to_8_ghz(channel, tmp_path):
    # Capacitors go to nearly zero, so that the victim with its far end shorted shows its series impedance alone.
    deck = (
        "iin 0 n2 dc 1 ac 1\nvshort f2 0 dc 0\n"
        "rn1 n1 0 1meg\nrn3 n3 0 1meg\nrf1 f1 0 1meg\nrf3 f3 0 1meg\n"
        "x1 n1 n2 n3 f1 f2 f3 0 trace3\n"
        ".control\nset num_threads=1\nset wr_singlescale\n"
        "ac lin 80 0.1e9 8e9\nwrdata z.txt v(n2)\nop\nwrdata dc.txt v(n2)\n.endc"
    )
    deck = deck.replace(".control", ".param cscale=1e-9\n.control")
    z, dc = run_ngspice(tmp_path, deck, channel, ["z.txt", "dc.txt"])
    resistance, reactance = z[:, 1], z[:, 2]
    values = script_values()

    assert dc[0, -1] == pytest.approx(values["r_dc"] * values["length_mm"], rel=1e-3)
    assert np.all(resistance >= reactance), (z[:, 0][resistance < reactance])
    assert np.all(np.diff(resistance) > 0)


def test_pulse_matches_inverse_fft_of_s21(channel, tmp_path):
    points, df = 4096, 0.5e9
    count = 600
    frequencies = np.arange(1, count + 1) * df
    transfer, dc_gain = victim_transfer(tmp_path, channel, frequencies)
    transfer = np.concatenate([[dc_gain], transfer])

    start = 20e-12
    centre = start + EDGE / 2 + UI / 2
    spectrum = transfer * trapezoid_spectrum(np.arange(count + 1) * df, UI, EDGE, centre)
    t_fft, y_fft = response_from_spectrum(spectrum, df, points)

    flat = UI - EDGE
    body = (
        f"vs in 0 pulse(0 1 {start:.6g} {EDGE:.6g} {EDGE:.6g} {flat:.6g} 1)\nrs in n2 50\n" + TERMINATIONS
        + ".control\nset num_threads=1\nset wr_singlescale\n"
        + "tran 0.1p 1000p 0 0.1p\nlinearize v(f2)\nwrdata tran.txt v(f2)\n.endc"
    )
    (tran,) = run_ngspice(tmp_path, body, channel, ["tran.txt"])
    y_tran = np.interp(t_fft, tran[:, 0], tran[:, 1], right=0.0)

    window = t_fft <= 1000e-12
    peak = np.max(y_tran[window])
    assert 0.2 < peak < 0.5
    assert np.max(np.abs(y_fft[window] - y_tran[window])) < 0.03 * peak


# FOUR LINES

@pytest.fixture(scope="module")
def channel4(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel4") / "trace4.sp"
    result = generate(path, "4")
    assert result.returncode == 0, result.stderr
    return path


PARTS = "R|L|Rskin1_|Lskin1_|Rskin2_|Lskin2_|C|Closs|Rloss"


def elements(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "RLCK":
            values[words[0]] = words[-1]
    return values


def test_trace4_repeats_trace3_section_by_section(channel, channel4):
    three, four = elements(channel), elements(channel4)
    for name, value in three.items():
        assert four[name] == value, name

    # line 4 mirrors line 3 and its couplings mirror those of line 1
    extra = set(four) - set(three)
    twins = set()
    for name in extra:
        coupling = re.fullmatch(r"(K34|K24|Cm34)_(\d+)", name)
        single = re.fullmatch(rf"({PARTS})4_(\d+)", name)
        assert coupling or single, name
        if coupling:
            twin = {"K34": "K12", "K24": "K13", "Cm34": "Cm12"}[coupling.group(1)] + "_" + coupling.group(2)
        else:
            twin = f"{single.group(1)}3_{single.group(2)}"
        assert four[name] == three[twin], (name, twin)
        twins.add(twin)
    wanted = {name for name in three if re.fullmatch(rf"(K12|K13|Cm12)_\d+|({PARTS})3_\d+", name)}
    assert twins == wanted


def far_ends(workdir, channel, driven, frequency):
    """|V(f1..f4)| over the source with one line driven through 50 ohm, every end in 50 ohm."""
    lines = "".join(
        f"rnear{k} n{k} 0 50\n" for k in range(1, 5) if k != driven
    ) + "".join(f"rfar{k} f{k} 0 50\n" for k in range(1, 5))
    body = (
        f"vs in 0 dc 0 ac 1\nrs in n{driven} 50\n" + lines + "x1 n1 n2 n3 n4 f1 f2 f3 f4 0 trace4\n"
        + ".control\nset num_threads=1\nset wr_singlescale\n"
        + f"ac lin 1 {frequency:.6g} {frequency:.6g}\nwrdata ac.txt v(f1) v(f2) v(f3) v(f4)\n.endc"
    )
    (ac,) = run_ngspice(workdir, body, channel, ["ac.txt"])
    return np.hypot(ac[0, 1::2], ac[0, 2::2])


def test_trace4_crosstalk_mirrors_and_falls_with_distance(channel, channel4, tmp_path):
    outer = far_ends(tmp_path, channel4, 1, 4e9)
    other = far_ends(tmp_path, channel4, 4, 4e9)
    assert np.allclose(outer, other[::-1], rtol=1e-6)
    through, adjacent, second, farthest = outer
    assert adjacent > 2 * second > 0
    assert second > 2 * farthest
    assert 0.005 < adjacent / through < 0.3

    # an inner line loses what the middle line of trace3 loses, within 0.1 dB
    inner = far_ends(tmp_path, channel4, 2, 8e9)[1]
    transfer, _ = victim_transfer(tmp_path, channel, np.array([8e9]))
    assert abs(20 * np.log10(inner / abs(transfer[0]))) < 0.1


# BAD INPUT

def test_generator_rejects_a_bad_argument(tmp_path):
    assert generate("").returncode != 0
    assert generate(tmp_path).returncode != 0
    assert subprocess.run(["tclsh", str(GENERATOR)], capture_output=True).returncode != 0
    assert subprocess.run(["tclsh", str(GENERATOR), "a.sp", "b.sp"], capture_output=True).returncode != 0
    assert generate(tmp_path / "t.sp", "5").returncode != 0
    assert generate(tmp_path / "t.sp", "4", "4").returncode != 0


def test_missing_channel_fails(tmp_path):
    with pytest.raises(SimulationError):
        victim_transfer(tmp_path, tmp_path / "absent.sp", np.array([8e9]))


def test_garbled_channel_fails(channel, tmp_path):
    lines = channel.read_text().splitlines()
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SimulationError):
        victim_transfer(tmp_path, garbled, np.array([8e9]))
