import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import ami_eye

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ami"
UI = 62.5
CODE_UI = 1 / 32

spec = importlib.util.spec_from_file_location("lane_case", CASES / "lane_case.py")
lane_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_case)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    build = tmp_path_factory.mktemp("ami")
    subprocess.run(["make", "-s", "-C", str(ROOT), "ami", f"AMI_BUILD={build}"], check=True)
    return build / "norvane_rx.so"


@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    folder = lane_case.write_case(tmp_path_factory.mktemp("skewed"), rise_ps=4.0, fall_ps=-2.0)
    run = json.loads((folder / "lane_run.json").read_text())
    table = ami_eye.read_table(folder / "lane.txt")
    first = run["compared_first_bit"]
    bits = run["victim_bits"][first:first + run["compared_bits"]]
    start = run["sin_first_bit_ps"] + first * UI
    return table["time"] * 1e12, table["v(xlane.xrx.sin)"], bits, start


# EYE MEASUREMENT

@pytest.mark.parametrize("tau_ps, expected_v", [(5.0, 0.200), (31.25, 0.500), (57.5, 0.300), (60.0, 0.175)])
def test_opening_known_answer(skewed, tau_ps, expected_v):
    times, values, bits, start = skewed
    assert lane_case.expected_opening(tau_ps, 4.0, -2.0) == pytest.approx(expected_v)
    assert ami_eye.opening(times, values, bits, start, tau_ps / UI, UI) == pytest.approx(expected_v, abs=1e-3)


def test_eye_centre_known_answer(skewed):
    times, values, bits, start = skewed
    height, centre = ami_eye.eye_centre(times, values, bits, start, UI, lane_case.VREF)
    assert height == pytest.approx(2 * lane_case.SWING, abs=1e-3)
    assert centre == pytest.approx(lane_case.centre_ps(4.0, -2.0) / UI, abs=1 / 64)


def test_opening_needs_both_values(skewed):
    times, values, bits, start = skewed
    with pytest.raises(ami_eye.AmiEyeError):
        ami_eye.opening(times, values, [1] * len(bits), start, 0.5, UI)


def test_circular_helpers():
    assert ami_eye.circular_mean([61.5, 1.5], UI) == pytest.approx(0.25, abs=1e-9)
    assert ami_eye.code_offset(49, 16) == 1
    assert ami_eye.code_offset(16, 49) == -1
    assert ami_eye.code_offset(0, 16) == -16


# SETTLED PHASE OF THE AMI LOOP

@pytest.mark.parametrize("shift_ps", [0.0, 12.0])
@pytest.mark.parametrize("start_code", [None, 5])
def test_loop_settles_on_known_centre(tmp_path, library, shift_ps, start_code):
    folder = lane_case.write_case(tmp_path, rise_ps=shift_ps, fall_ps=shift_ps, code=16)
    result = ami_eye.measure(folder, library=library, periods=64, start_code=start_code)
    expected = lane_case.centre_ps(shift_ps, shift_ps) / UI
    assert result["ami_state"] == "READY"
    assert abs(result["ami_sample_phase_ui"] - expected) <= 2 * CODE_UI
    assert abs(result["ami_code_offset"]) <= 2
    assert abs(ami_eye.wrap(result["ami_loop_code"] - result["ami_settled_code"], 64)) <= 3
    assert result["ami_eye_err_pct"] < 1


# MISSING AND GARBLED INPUTS

def edit_run(folder, **changes):
    path = folder / "lane_run.json"
    run = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del run[key]
        else:
            run[key] = value
    path.write_text(json.dumps(run))


def garble_table(folder):
    path = folder / "lane.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_clock(folder):
    path = folder / "lane.txt"
    text = path.read_text().replace("v(xlane.clkd0)", "v(xlane.clkd1)", 1)
    path.write_text(text)


BREAKS = {
    "no lane.txt": lambda folder: (folder / "lane.txt").unlink(),
    "no lane_run.json": lambda folder: (folder / "lane_run.json").unlink(),
    "no params.json": lambda folder: (folder / "params.json").unlink(),
    "garbled lane.txt": garble_table,
    "no clkd0 column": drop_clock,
    "lane_run.json not JSON": lambda folder: (folder / "lane_run.json").write_text("{victim_bits"),
    "no eye height": lambda folder: edit_run(folder, eye_height_mv=None),
    "code out of range": lambda folder: edit_run(folder, code=64),
    "too few compared bits": lambda folder: edit_run(folder, compared_bits=100),
    "bits not a list of bits": lambda folder: edit_run(folder, victim_bits=[0, 2, 1]),
}


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_broken_input_fails(tmp_path, library, name):
    folder = lane_case.write_case(tmp_path)
    BREAKS[name](folder)
    with pytest.raises(ami_eye.AmiEyeError):
        ami_eye.measure(folder, library=library, periods=16)


def test_missing_library_fails(tmp_path):
    folder = lane_case.write_case(tmp_path)
    with pytest.raises(ami_eye.AmiEyeError, match="cannot load"):
        ami_eye.measure(folder, library=tmp_path / "none.so", periods=16)


@pytest.mark.parametrize("settings", [{"code0_ps": 200.0}, {"start_code": 64}, {"kp": "fast"}])
def test_rejected_parameter_fails(library, settings):
    with pytest.raises(ami_eye.AmiEyeError, match="AMI_Init"):
        ami_eye.run_ami(library, ami_eye.AMI_FILE, np.zeros(64 * 64), UI / 64, UI, settings)


def test_command_line_fails_on_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.ami_eye", str(tmp_path / "absent")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ami_eye:" in result.stderr
    assert "ami_eye_err_pct" not in result.stdout


def test_blocks_give_the_same_loop(tmp_path, library):
    folder = lane_case.write_case(tmp_path, rise_ps=3.0, fall_ps=3.0)
    run = ami_eye.read_lane_run(folder / "lane_run.json")
    table = ami_eye.read_table(folder / "lane.txt")
    wave, step, _ = ami_eye.loop_input(table, run, UI, 32)
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    configurator = AMIParamConfigurator(ami_eye.AMI_FILE.read_text())
    outputs = {}
    for bits_per_call in (len(wave) // 64, 1000, 333):
        model = AMIModel(str(library))
        initializer = AMIModelInitializer(dict(configurator.input_ami_params, start_code=40),
                                          info_params=configurator.info_ami_params)
        initializer.sample_interval = step * 1e-12
        initializer.bit_time = UI * 1e-12
        initializer.channel_response = np.r_[1.0, np.zeros(255)]
        model.initialize(initializer)
        wave_out, _, params = model.getWave(wave, bits_per_call=bits_per_call)
        assert np.array_equal(wave_out, wave)
        outputs[bits_per_call] = ami_eye.read_outputs(params[-1])
    first, *others = outputs.values()
    assert first["state"] == "READY"
    for other in others:
        assert other == first
