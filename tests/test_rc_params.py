import copy
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import params as model_params
from model import rc_params

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.json"
UI = 62.5
STEP = 0.5
TAU = 48.0


@pytest.fixture(scope="module")
def typical():
    return model_params.load(TYPICAL)


@pytest.fixture(scope="module")
def derived(typical):
    return rc_params.derive(copy.deepcopy(typical), TAU)


# CHANNEL EQUATIONS

def test_step_reaches_63_percent_at_one_time_constant():
    values = rc_params.step_response(np.array([5.0, 5.0 + TAU, 5.0 + 2 * TAU]), 0.7, 5.0, TAU)
    assert values == pytest.approx([0.0, 0.7 * (1 - math.exp(-1)), 0.7 * (1 - math.exp(-2))], rel=1e-12)


def test_pulse_integral_is_the_swing_times_one_ui():
    times = np.arange(4000) * STEP
    pulse = rc_params.pulse_response(times, 0.7, 3.0, TAU, UI)
    assert np.sum(pulse) * STEP == pytest.approx(0.7 * UI, rel=2e-3)
    assert np.argmax(pulse) * STEP == pytest.approx(3.0 + UI, abs=STEP)


def test_crosstalk_is_the_coupling_times_the_slope():
    slope = 0.7 / TAU
    after = rc_params.crosstalk_response(np.array([13.0, 13.0 + UI]), 0.9, 0.7, 3.0, TAU, UI)
    assert after == pytest.approx([0.9 * slope * math.exp(-10 / TAU),
                                   0.9 * slope * (math.exp(-(UI + 10) / TAU) - math.exp(-10 / TAU))], rel=1e-12)
    times = np.arange(4000) * STEP
    crosstalk = rc_params.crosstalk_response(times, 0.9, 0.7, 3.0, TAU, UI)
    assert np.sum(crosstalk) * STEP == pytest.approx(0.0, abs=1e-4)


# WHAT IS TAKEN FROM THE SOURCE

def test_half_swing_of_a_known_pulse():
    times = np.arange(2000) * STEP
    pulse = rc_params.pulse_response(times, 0.7, 10.0, 20.0, UI)
    assert rc_params.half_swing_ps(pulse, STEP, UI) == pytest.approx(10.0 + 20.0 * math.log(2), abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_coupling_of_a_known_crosstalk_keeps_its_sign(sign):
    times = np.arange(2000) * STEP
    pulse = rc_params.pulse_response(times, 0.7, 10.0, 20.0, UI)
    crosstalk = rc_params.crosstalk_response(times, sign * 0.9, 0.7, 10.0, 20.0, UI)
    assert rc_params.coupling_ps(crosstalk, pulse, STEP) == pytest.approx(sign * 0.9, rel=0.02)


# DERIVED SET

def test_derived_set_keeps_the_swing_and_the_half_swing_time(typical, derived):
    swing = np.sum(typical["pulse_v"]) * STEP / UI
    assert derived["channel"]["amplitude_v"] == pytest.approx(swing, rel=1e-6)
    assert np.sum(derived["pulse_v"]) * STEP == pytest.approx(swing * UI, rel=2e-3)
    source = rc_params.half_swing_ps(typical["pulse_v"], STEP, UI)
    assert rc_params.half_swing_ps(derived["pulse_v"], STEP, UI) == pytest.approx(source, abs=0.05)
    assert derived["channel"]["delay_ps"] == pytest.approx(source - TAU * math.log(2), abs=1e-3)


def test_derived_set_takes_the_coupling_of_the_source(derived):
    # tests/cases/model/make_typical.py builds its crosstalk with 0.9 ps
    for name in ("aggr1", "aggr3"):
        assert derived["channel"]["crosstalk_coupling_ps"][name] == pytest.approx(0.9, rel=0.02)
        peak = max(derived["crosstalk_v"][name])
        assert peak == pytest.approx(0.9 * derived["channel"]["amplitude_v"] / TAU, rel=0.03)


def test_derived_set_keeps_everything_else(typical, derived):
    for key in ("clock_delays_ps", "slicer_threshold_mv", "data_delay_ps", "vref_v", "vote_lag_cycles"):
        assert derived[key] == typical[key]
    assert derived["generator"] == "python3 -m model.rc_params"


def test_slow_channel_opens_a_band_at_the_mirror(typical, derived):
    spread, band = rc_params.mirror_band(derived)
    fast_spread, fast_band = rc_params.mirror_band(typical)
    assert band > 2 * fast_band
    assert spread > band > 0


# BAD INPUTS

def test_a_source_without_a_pulse_fails(typical):
    broken = copy.deepcopy(typical)
    del broken["pulse_v"]
    with pytest.raises(rc_params.RcParamsError, match="pulse_v"):
        rc_params.derive(broken, TAU)


@pytest.mark.parametrize("pulse", [[0.0] * 200, [-0.1] * 200])
def test_a_source_without_a_rising_step_fails(typical, pulse):
    broken = copy.deepcopy(typical)
    broken["pulse_v"] = pulse
    with pytest.raises(rc_params.RcParamsError):
        rc_params.derive(broken, TAU)


def test_a_time_constant_of_zero_fails(typical):
    with pytest.raises(rc_params.RcParamsError):
        rc_params.derive(copy.deepcopy(typical), 0.0)


def test_a_channel_slower_than_the_source_allows_fails(typical):
    with pytest.raises(rc_params.RcParamsError):
        rc_params.derive(copy.deepcopy(typical), 500.0)


def run_generator(*args):
    return subprocess.run(["python3", "-m", "model.rc_params", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


def test_a_garbled_source_file_fails_and_writes_nothing(tmp_path):
    source = tmp_path / "source.json"
    source.write_text('{"generator": "x", "pulse_v": [0.1, ')
    target = tmp_path / "rc.json"
    result = run_generator(source, target)
    assert result.returncode == 1
    assert "not JSON" in result.stderr
    assert not target.exists()


def test_a_missing_source_file_fails(tmp_path):
    result = run_generator(tmp_path / "none.json", tmp_path / "rc.json")
    assert result.returncode == 1
    assert not (tmp_path / "rc.json").exists()


# PUBLISHED SET

def test_published_set_is_what_the_generator_makes_from_its_source():
    published = json.loads((ROOT / "model" / "params" / "rc48.json").read_text())
    assert published["made_by"].startswith("make rc-params")
    assert published["source"] == "model/params/slow.json"
    source = model_params.load(ROOT / published["source"])
    assert published["source_made_by"] == json.loads((ROOT / published["source"]).read_text())["made_by"]
    again = rc_params.derive(source, published["channel"]["time_constant_ps"])
    assert published["pulse_v"] == again["pulse_v"]
    assert published["crosstalk_v"] == again["crosstalk_v"]
    assert published["clock_delays_ps"] == again["clock_delays_ps"]
