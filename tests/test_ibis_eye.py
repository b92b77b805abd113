import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import ibis_eye
from model.build import DF_HZ, F_MAX_HZ, PAD_F
from model.loop import prbs7_sequence

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ibis"
SMALL = CASES / "small.ibs"
SERIES_OHM = 10.0


# RUN FOLDER AROUND A RESISTIVE SIX-PORT
# Each near end reaches its far end through SERIES_OHM and nothing else, with
# the model's near-end pads, so the far end of the open line is the source
# itself and the eye is the IBIS edge at full supply.

def resistive_network(cscale):
    frequencies = np.arange(1, int(F_MAX_HZ / DF_HZ) + 1) * DF_HZ
    conductance = 1 / SERIES_OHM
    y = np.zeros((len(frequencies), 6, 6), dtype=complex)
    for line in range(3):
        near, far = line, line + 3
        y[:, near, near] = conductance + 2j * np.pi * frequencies * PAD_F * cscale
        y[:, far, far] = conductance
        y[:, near, far] = y[:, far, near] = -conductance
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), y=y, z0=50.0)


@pytest.fixture(scope="module")
def touchstone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("network")
    resistive_network(1.15).write_touchstone(str(folder / "channel"))
    return folder / "channel.s6p"


def run_folder(path, touchstone, corner="tt", transistor_mv=700.0):
    path.mkdir(parents=True, exist_ok=True)
    shutil.copy(touchstone, path / "channel.s6p")
    (path / "characterisation.json").write_text(json.dumps({"corner": corner, "cscale": 1.15}))
    (path / "params.json").write_text(json.dumps({"ui_ps": 62.5, "vref_v": 0.33}))
    bits = prbs7_sequence(200)
    run = {"victim_bits": bits, "aggr1_bits": bits[7:] + bits[:7], "aggr3_bits": bits[19:] + bits[:19],
           "victim_first_bit_ps": 1000.0, "aggr_first_bit_ps": 900.0,
           "compared_first_bit": 20, "compared_bits": 136, "eye_height_mv": transistor_mv}
    (path / "lane_run.json").write_text(json.dumps(run))
    return path


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_main(folder, ibis=SMALL):
    return subprocess.run([sys.executable, "-m", "model.ibis_eye", str(folder), "--ibis", str(ibis)],
                          cwd=ROOT, capture_output=True, text=True)


# DRIVER FROM THE TABLES

@pytest.mark.parametrize("corner, ohms", [("tt", 40.0), ("ss", 60.0), ("ff", 30.0)])
def test_resistance_from_the_corner_column(corner, ohms):
    model = ibis_eye.read_ibis(SMALL, corner)
    assert ibis_eye.output_resistance(model) == pytest.approx(ohms, rel=1e-4)


def test_source_recovered_through_c_comp():
    """A 10 ps ramp behind 40 ohm into 50 ohm and 200 fF, integrated finely, comes back as the ramp."""
    ohms, fixture, capacitance, vdd = 40.0, 50.0, 200e-15, 0.7
    fine = np.arange(0, 150e-12, 0.01e-12)
    source = vdd * np.clip((fine - 30e-12) / 10e-12, 0, 1)
    pad = np.zeros_like(fine)
    for k in range(1, len(fine)):
        current = (source[k - 1] - pad[k - 1]) / ohms - pad[k - 1] / fixture
        pad[k] = pad[k - 1] + current / capacitance * (fine[k] - fine[k - 1])
    coarse = fine[::50]
    waveform = {"time": coarse, "v": pad[::50], "r_fixture": fixture, "v_fixture": 0.0, "c_fixture": 0.0}
    time, step = ibis_eye.source_step(waveform, ohms, capacitance, rising=True)
    assert np.max(np.abs(step - source[::50] / vdd)) < 0.03
    assert ibis_eye.crossing(time, step) == pytest.approx(35e-12, abs=0.3e-12)


def test_falling_waveform_refused_as_rising():
    model = ibis_eye.read_ibis(SMALL, "tt")
    falling = model["waveforms"]["falling"][0]
    with pytest.raises(ibis_eye.IbisError):
        ibis_eye.source_step(falling, 40.0, model["c_comp"], rising=True)


@pytest.mark.parametrize("name, skew", [("small.ibs", 0.0), ("skewed.ibs", 8e-12)])
def test_skew_is_rise_minus_fall(name, skew):
    model = ibis_eye.read_ibis(CASES / name, "tt")
    time, shape, got = ibis_eye.edge_model(model, ibis_eye.output_resistance(model))
    assert got == pytest.approx(skew, abs=0.05e-12)
    assert ibis_eye.crossing(time, shape) == pytest.approx(25e-12 + skew / 2, abs=0.05e-12)


def test_step_spectrum_of_a_ramp():
    time = np.arange(0, 60e-12, 0.5e-12)
    shape = np.clip((time - 10e-12) / 10e-12, 0, 1)
    frequencies = np.array([0.0, 10e9, 40e9])
    expected = np.sinc(frequencies * 10e-12) * np.exp(-2j * np.pi * frequencies * 15e-12)
    assert np.allclose(ibis_eye.step_spectrum(time, shape, frequencies), expected, atol=1e-9)


# CHANNEL

def test_near_pads_replaced_by_c_comp(touchstone, tmp_path):
    folder = run_folder(tmp_path / "run", touchstone)
    y = ibis_eye.read_channel(folder, 1.15, 40e-15)
    omega = 2 * np.pi * 8e9
    bin_8ghz = int(round(8e9 / DF_HZ))
    assert y[bin_8ghz, 1, 1].imag == pytest.approx(omega * 40e-15, rel=1e-4)
    assert y[bin_8ghz, 4, 4].imag == pytest.approx(0.0, abs=1e-9)
    assert y[0, 1, 4].real == pytest.approx(-1 / SERIES_OHM, rel=1e-6)


# EYE

@pytest.mark.parametrize("corner, vdd", [("tt", 0.7), ("ss", 0.665), ("ff", 0.735)])
def test_eye_of_the_open_line_is_the_supply(touchstone, tmp_path, corner, vdd):
    result = run_main(run_folder(tmp_path / corner, touchstone, corner=corner, transistor_mv=350.0))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ibis_eye_height_mv"] == pytest.approx(vdd * 1e3, abs=3.0)
    assert values["ibis_eye_width_ui"] >= 62 / 64
    assert values["ibis_eye_err_pct"] == pytest.approx((vdd * 1e3 - 350) / 350 * 100, abs=1.0)


def test_skew_narrows_the_eye_by_its_width(touchstone, tmp_path):
    result = run_main(run_folder(tmp_path / "run", touchstone), CASES / "skewed.ibs")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ibis_skew_ps"] == pytest.approx(8.0, abs=0.05)
    assert values["ibis_eye_width_ui"] == pytest.approx(1 - 8 / 62.5, abs=2 / 64)
    assert values["ibis_eye_height_mv"] == pytest.approx(700, abs=3.0)


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("missing", ["lane_run.json", "params.json", "characterisation.json", "channel.s6p"])
def test_missing_input_fails(touchstone, tmp_path, missing):
    folder = run_folder(tmp_path / "run", touchstone)
    (folder / missing).unlink()
    result = run_main(folder)
    assert result.returncode == 1
    assert missing in result.stderr
    assert result.stdout == ""


def test_garbled_touchstone_fails(touchstone, tmp_path):
    folder = run_folder(tmp_path / "run", touchstone)
    (folder / "channel.s6p").write_text("# Hz S RI R 50\n1e9 0.1 0.2\n")
    result = run_main(folder)
    assert result.returncode == 1
    assert "channel.s6p" in result.stderr


@pytest.mark.parametrize("name, message", [("garbled_row.ibs", "not a number"), ("no_pullup.ibs", "no pullup"),
                                           ("absent.ibs", "cannot read")])
def test_garbled_ibis_fails(touchstone, tmp_path, name, message):
    result = run_main(run_folder(tmp_path / "run", touchstone), CASES / name)
    assert result.returncode == 1
    assert message in result.stderr


def test_corner_without_a_column_fails(touchstone, tmp_path):
    result = run_main(run_folder(tmp_path / "run", touchstone, corner="sf"))
    assert result.returncode == 1
    assert "no IBIS column for corner 'sf'" in result.stderr
