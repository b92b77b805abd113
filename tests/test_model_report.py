import copy
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import params as model_params
from model import report

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.json"
UI = 62.5
STEP = 0.5


@pytest.fixture(scope="module")
def typical():
    return model_params.load(TYPICAL)


def shaped(typical, pulse, aggr1=None, aggr3=None):
    params = copy.deepcopy(typical)
    params["pulse_v"] = list(pulse)
    zero = [0.0] * len(pulse)
    params["crosstalk_v"] = {"aggr1": list(zero if aggr1 is None else aggr1), "aggr3": list(zero if aggr3 is None else aggr3)}
    return model_params.validate(params)


def two_taps(main, post, length=6):
    t = np.arange(int(length * UI / STEP)) * STEP
    return np.where(t < UI, main, np.where(t < 2 * UI, post, 0.0))


def trapezoid(height, edge, length=6):
    t = np.arange(int(length * UI / STEP)) * STEP
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - UI) / edge, 0, 1)
    return height * (rise - fall)


# PEAK DISTORTION

@pytest.mark.parametrize("post, one, zero", [(0.1, 0.48, 0.12), (-0.1, 0.38, 0.02)])
def test_peak_distortion_of_two_taps_and_crosstalk(typical, post, one, zero):
    t = np.arange(int(6 * UI / STEP)) * STEP
    crosstalk = np.where(t < UI, 0.02, np.where(t < 2 * UI, -0.02, 0.0))
    params = shaped(typical, two_taps(0.5, post), aggr1=crosstalk)
    worst_one, worst_zero = report.peak_distortion(params, np.array([20.0, 40.0]))
    assert worst_one == pytest.approx([one, one], abs=1e-9)
    assert worst_zero == pytest.approx([zero, zero], abs=1e-9)


def test_peak_distortion_adds_both_neighbours(typical):
    t = np.arange(int(6 * UI / STEP)) * STEP
    params = shaped(typical, two_taps(0.5, 0.0), aggr1=np.where(t < UI, 0.03, 0.0), aggr3=np.where(t < UI, -0.01, 0.0))
    worst_one, worst_zero = report.peak_distortion(params, np.array([30.0]))
    assert worst_one[0] == pytest.approx(0.49)
    assert worst_zero[0] == pytest.approx(0.03)


def test_bathtub_of_a_trapezoid(typical):
    params = shaped(typical, trapezoid(0.7, 10.0))
    left, right = report.bathtub(params, 0.35, tx_jitter_pp_ps=0.0, rj_ps_rms=0.0)
    assert (left, right) == (pytest.approx(5.0, abs=0.11), pytest.approx(67.5, abs=0.11))
    left, right = report.bathtub(params, 0.35, tx_jitter_pp_ps=3.0, rj_ps_rms=0.4)
    assert left == pytest.approx(5.0 + 1.5 + 7.941 * 0.4, abs=0.11)
    assert right == pytest.approx(67.5 - 1.5 - 7.941 * 0.4, abs=0.11)
    # A low threshold keeps the zeros' wall late on the left and the zeros' wall early on the right.
    left, right = report.bathtub(params, 0.21, tx_jitter_pp_ps=0.0, rj_ps_rms=0.0)
    assert (left, right) == (pytest.approx(7.0, abs=0.11), pytest.approx(65.5, abs=0.11))


@pytest.mark.parametrize("skew", [5.0, -5.0])
def test_bathtub_loses_half_the_skew_at_each_wall(typical, skew):
    params = shaped(typical, trapezoid(0.7, 10.0))
    params["tx_skew_ps"] = skew
    left, right = report.bathtub(params, 0.35, tx_jitter_pp_ps=3.0, rj_ps_rms=0.0)
    assert left == pytest.approx(5.0 + 1.5 + 2.5, abs=0.11)
    assert right == pytest.approx(67.5 - 1.5 - 2.5, abs=0.11)


def test_eye_height_of_two_taps(typical):
    height, width = report.eye_height_pd(shaped(typical, two_taps(0.6, 0.1)), 0.35)
    assert height == pytest.approx(0.5)
    assert width > 0.95


# WORST PICKS

def test_open_interval_takes_the_longest_run_in_both_orders():
    times = np.arange(10.0)
    assert report.open_interval(times, [1, 1, 1, 0, 1, 0, 0, 0, 0, 0]) == (0.0, 2.0)
    assert report.open_interval(times, [0, 0, 0, 0, 0, 1, 0, 1, 1, 1]) == (7.0, 9.0)
    assert np.isnan(report.open_interval(times, [0] * 10)[0])


def test_wall_distance_takes_the_nearer_wall_in_both_orders():
    assert report.wall_distance(10.0, 0.0, 50.0) == 10.0
    assert report.wall_distance(45.0, 0.0, 50.0) == 5.0
    assert report.wall_distance(-2.0, 0.0, 50.0) == -2.0


def test_margin_takes_the_smaller_slicer_in_both_orders():
    assert report.timing_margin_ui([20.0, 12.5], 62.5) == pytest.approx(0.4)
    assert report.timing_margin_ui([12.5, 20.0], 62.5) == pytest.approx(0.4)


# LOCK

def test_lock_word():
    errors = np.array([0.4, 0.3, 0.05, 0.2, 0.05, 0.0, 0.01, 0.02])
    assert report.lock_word(errors, confirm=3) == 4
    assert report.lock_word(errors, confirm=5) is None
    assert report.lock_word(np.array([0.0] * 6), confirm=3) == 0
    assert report.lock_word(np.array([0.0, -0.11, 0.0, 0.0]), confirm=2) == 2


def test_worst_lock_in_both_orders():
    assert report.worst_lock([12, 300, 45], 2500) == 300
    assert report.worst_lock([45, 300, 12], 2500) == 300
    assert report.worst_lock([12, None, 45], 2500) == 2500
    assert report.worst_lock([None, 12], 2500) == 2500


def test_lock_starts():
    around, near_mirror = report.lock_starts(2.4)
    assert around == list(range(0, 64, 4))
    assert near_mirror == [16, 17, 18, 19, 20, 48, 49, 50, 51, 52]
    assert report.lock_starts(61.0)[1][:5] == [11, 12, 13, 14, 15]


def test_loop_locks_on_the_stream_from_half_a_ui_away(typical):
    codes, stream, _ = report.run_loop(typical, 20, 400)
    centre = stream.eye_centre_code()
    assert abs(stream.phase_error_ui(codes[0])) > 0.4
    errors = np.array([stream.phase_error_ui(code) for code in codes])

    # With the lane's loop latency the locked loop swings to 0.11 UI on this case, past the
    # lock figure's 0.1 UI, so the pull-in is judged within 0.15 UI.
    assert report.lock_word(errors, limit=0.15, confirm=100) is not None
    assert min(abs(codes[-1] - centre), abs(codes[-1] - centre - 32)) < 3


def test_report_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run(["python3", "-m", "model.report", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "params.json" in result.stderr


def test_trimmed_code_is_nearest_vref(typical):
    params = copy.deepcopy(typical)
    stream = report.LaneStream(params, start_code=0, seed=1)
    assert report.trimmed_code(stream) == 32
    params["slicer_threshold_mv"] = {"0": -300.0, "30": -3.0, "31": 1.0, "32": 5.0, "63": 90.0}
    assert report.trimmed_code(report.LaneStream(model_params.validate(params), start_code=0, seed=1)) == 31
    params["slicer_threshold_mv"] = {"0": -300.0, "33": -1.0, "34": 2.0, "63": 90.0}
    assert report.trimmed_code(report.LaneStream(model_params.validate(params), start_code=0, seed=1)) == 33


def test_a_closed_eye_reports_no_margin(typical, monkeypatch):
    # Half the swing with a post-cursor as large as the main cursor never opens at vref.
    params = shaped(typical, two_taps(0.35, 0.35))
    monkeypatch.setattr(report, "LOCK_WORDS", 40)
    monkeypatch.setattr(report, "LOCK_CONFIRM_WORDS", 10)
    monkeypatch.setattr(report, "START_STRIDE", 32)
    monkeypatch.setattr(report, "MIRROR_SPAN", 0)
    monkeypatch.setattr(report, "DITHER_SETTLE_WORDS", 10)
    monkeypatch.setattr(report, "DITHER_WORDS", 20)
    figures = report.report(params)
    assert figures["bathtub_open"] == 0
    assert figures["timing_margin_ui"] == 0.0
    assert figures["lock_cycles"] == 40


def test_command_line_prints_every_figure_as_a_number(tmp_path, monkeypatch, capsys):
    (tmp_path / "params.json").write_text(TYPICAL.read_text())
    for name, value in (("LOCK_WORDS", 600), ("LOCK_CONFIRM_WORDS", 100), ("START_STRIDE", 32),
                        ("MIRROR_SPAN", 0), ("DITHER_SETTLE_WORDS", 100), ("DITHER_WORDS", 200)):
        monkeypatch.setattr(report, name, value)
    assert report.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        name, value = line.split(" = ")
        figures[name] = float(value)
    for name in ("timing_margin_ui", "lock_cycles", "dither_ratio", "eye_height_pd_mv"):
        assert name in figures
    # A start that never holds 0.1 UI for 100 words counts as the whole run. With the lane's
    # loop latency none of these four does within 600 words (see the lock test above).
    assert 0 < figures["lock_cycles"] <= 600 and figures["lock_quarter_turns"] == 0
    assert 0.3 < figures["timing_margin_ui"] < 1.0
    assert 0.2 < figures["dither_ratio"] < 0.8


def test_clock_crosstalk_and_spacing_come_off_both_walls(typical, monkeypatch):
    for name, value in (("LOCK_WORDS", 200), ("LOCK_CONFIRM_WORDS", 50), ("START_STRIDE", 32),
                        ("MIRROR_SPAN", 0), ("DITHER_SETTLE_WORDS", 100), ("DITHER_WORDS", 200)):
        monkeypatch.setattr(report, name, value)
    plain = report.report(model_params.validate(copy.deepcopy(typical)))
    params = copy.deepcopy(typical)
    params["clock_xtalk_pp_ps"] = 4.0
    params["clock_spacing_ps"] = 1.0
    loaded = report.report(model_params.validate(params))
    # half of 4 ps and all of 1 ps from the nearer wall, so 3 ps, or 0.096 UI of margin
    assert loaded["wall_distance_ps_d0"] == pytest.approx(plain["wall_distance_ps_d0"] - 3.0, abs=1e-9)
    assert loaded["timing_margin_ui"] == pytest.approx(plain["timing_margin_ui"] - 0.096, abs=1e-9)
    assert loaded["clock_xtalk_pp_ps"] == 4.0 and loaded["clock_spacing_ps"] == 1.0


@pytest.mark.parametrize("key", ["clock_xtalk_pp_ps", "clock_spacing_ps"])
def test_a_negative_clock_term_fails(typical, key):
    params = copy.deepcopy(typical)
    params[key] = -1.0
    with pytest.raises(model_params.ParamsError):
        model_params.validate(params)


def test_locked_instants_cross_the_code_wrap(typical):
    clock = report.LaneStream(typical, start_code=0, seed=1).clock
    instants = report.locked_instants(clock, "d0", [1, 0, 63, 62, 63, 0])
    steps = np.diff(instants)
    assert steps[:3] == pytest.approx([-1.95, -2.15, -1.95])
    assert steps[3:] == pytest.approx([1.95, 2.15])
    assert np.ptp(instants) == pytest.approx(1.95 * 2 + 2.15)
