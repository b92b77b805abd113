import copy
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import eye
from model import params as model_params
from model.loop import prbs7_sequence

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
UI = 62.5
STEP = 0.5


@pytest.fixture(scope="module")
def typical():
    return model_params.load(CASES / "typical.json")


def shaped(typical, pulse, aggr1=None):
    params = copy.deepcopy(typical)
    params["pulse_v"] = list(pulse)
    zero = [0.0] * len(pulse)
    params["crosstalk_v"] = {"aggr1": list(zero if aggr1 is None else aggr1), "aggr3": zero}
    return model_params.validate(params)


def taps(*values, length=6, edge=2.0):
    """Flat cursors joined by linear edges, so that no phase falls on a jump."""
    t = np.arange(int(length * UI / STEP)) * STEP
    unit = np.clip(t / edge, 0, 1) - np.clip((t - UI) / edge, 0, 1)
    return sum(value * np.interp(t - k * UI, t, unit, left=0.0) for k, value in enumerate(values))


def lane_run(aggr_first=1000.0):
    bits = prbs7_sequence(300)
    return {"victim_bits": bits, "aggr1_bits": bits[5:] + bits[:5], "aggr3_bits": [0] * 300,
            "victim_first_bit_ps": 1000.0, "aggr_first_bit_ps": aggr_first,
            "compared_first_bit": 30, "compared_bits": 254, "eye_height_mv": 500.0}


# KNOWN ANSWERS

@pytest.mark.parametrize("post", [0.1, -0.1])
def test_two_tap_eye(typical, post):
    height, width = eye.superposition_eye(shaped(typical, taps(0.5, post)), lane_run())
    assert height == pytest.approx(0.4, abs=1e-6)
    assert width >= 62 / 64


@pytest.mark.parametrize("crosstalk, height", [(0.05, 0.35), (-0.05, 0.35), (0.0, 0.4)])
def test_crosstalk_closes_the_eye_either_sign(typical, crosstalk, height):
    got, _ = eye.superposition_eye(shaped(typical, taps(0.5, 0.1), aggr1=taps(crosstalk)), lane_run())
    assert got == pytest.approx(height, abs=1e-6)


def test_aggressor_launch_time_is_used(typical):
    # The neighbour repeats the victim's bits with its crosstalk one UI after its launch, so
    # launched one UI early it adds to each bit and launched in step it acts as a post-cursor.
    params = shaped(typical, taps(0.5, 0.1), aggr1=taps(0.0, 0.05))
    run = lane_run()
    run["aggr1_bits"] = run["victim_bits"]
    heights = {}
    for shift in (-UI, 0.0, UI):
        run["aggr_first_bit_ps"] = run["victim_first_bit_ps"] + shift
        heights[shift] = eye.superposition_eye(params, run)[0]
    assert heights[-UI] == pytest.approx(0.45, abs=1e-6)
    assert heights[0.0] == pytest.approx(0.35, abs=1e-6)
    assert heights[UI] == pytest.approx(0.35, abs=1e-6)


def test_eye_at_known_samples():
    # Open from phase 10 to 69 of 128; the opening peaks at phase 50, and phase 5 is
    # taller but closed at vref and more than half a UI from the centre.
    bits = [1, 0, 1, 1, 0]
    values = np.tile([0.3, 0.4, 0.3, 0.3, 0.4], (128, 1))
    values[10:70] = [0.6, 0.1, 0.7, 0.65, 0.2]
    values[50] = [0.8, 0.1, 0.8, 0.8, 0.2]
    values[5] = [0.9, -0.3, 0.9, 0.9, 0.36]
    height, width = eye.eye_at(values, bits, 0.35)
    assert height == pytest.approx(0.8 - 0.2)
    assert width == 60 / 64
    wrong = values.copy()
    wrong[:, 1] = 0.5
    assert eye.eye_at(wrong, bits, 0.35) == (0.0, 0.0)


def test_longest_run_in_both_orders():
    assert eye.longest_run([1, 1, 1, 0, 1, 0]) == (0, 3)
    assert eye.longest_run([0, 1, 0, 1, 1, 1]) == (3, 3)
    assert eye.longest_run([1, 0, 0, 1, 1, 1, 0, 1]) == (3, 3)
    assert eye.longest_run([0, 0]) == (0, 0)


def test_error_pct():
    assert eye.error_pct(600.0, 500.0) == pytest.approx(20.0)
    assert eye.error_pct(400.0, 500.0) == pytest.approx(20.0)


# BAD INPUT

@pytest.mark.parametrize("damage", [
    lambda r: r.pop("aggr3_bits"),
    lambda r: r.__setitem__("victim_bits", [0, 1, 2]),
    lambda r: r.__setitem__("compared_bits", 400),
    lambda r: r.__setitem__("compared_first_bit", -1),
    lambda r: r.__setitem__("eye_height_mv", 0.0),
    lambda r: r.__setitem__("victim_first_bit_ps", None),
])
def test_a_damaged_lane_run_fails(tmp_path, damage):
    run = lane_run()
    damage(run)
    path = tmp_path / "lane_run.json"
    path.write_text(json.dumps(run))
    with pytest.raises(eye.EyeError):
        eye.read_lane_run(path)


def test_short_aggressor_bits_fail(typical):
    run = lane_run()
    run["aggr1_bits"] = run["aggr1_bits"][:100]
    with pytest.raises(eye.EyeError):
        eye.superposition_eye(typical, run)


def test_command_line(tmp_path):
    (tmp_path / "params.json").write_text((CASES / "typical.json").read_text())
    result = subprocess.run(["python3", "-m", "model.eye", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "lane_run.json" in result.stderr
    (tmp_path / "lane_run.json").write_text((CASES / "lane_run.json").read_text())
    result = subprocess.run(["python3", "-m", "model.eye", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    height = float(lines["model_eye_height_mv"])
    assert 500 < height < 700
    assert float(lines["model_eye_err_pct"]) == pytest.approx(abs(height - 583.0) / 583.0 * 100, rel=1e-4)
