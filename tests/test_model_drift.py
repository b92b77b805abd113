import copy
import math
from pathlib import Path

import pytest

from model import params as model_params
from model import report

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.json"
UI = 62.5
SETTLE_WORDS = 300


@pytest.fixture(scope="module")
def typical():
    return model_params.load(TYPICAL)


@pytest.fixture(scope="module")
def locked(typical):
    # From the mirror phase, the slowest kind of start
    centre = report.LaneStream(typical, start_code=0, seed=report.SEED).eye_centre_code()
    return report.DriftRun(typical, int(round(centre + 16)) % 64, SETTLE_WORDS)


def tracked(run, rate, words):
    """Track on a copy that the test can read afterwards: the result and the code of every tracked block."""
    copied = copy.deepcopy(run)
    first = len(copied.stream.settings) - copied.stream.latency
    result = copied._track(rate, words)
    last = len(copied.stream.settings) - copied.stream.latency
    return result, copied, [copied.stream.settings[block][0] for block in range(first, last)]


def moved_codes(codes):
    return sum(report.code_step(a, b) for a, b in zip(codes, codes[1:]))


# HELPERS

def test_code_step_takes_the_short_way_round():
    assert report.code_step(10, 12) == 2
    assert report.code_step(12, 10) == -2
    assert report.code_step(63, 0) == 1
    assert report.code_step(0, 63) == -1


def test_unwrapped_time_adds_a_period_a_turn(typical):
    clock = report.LaneStream(typical, start_code=0, seed=1).clock
    assert report.unwrapped_time(clock, "d0", 64) == pytest.approx(report.unwrapped_time(clock, "d0", 0) + 125.0)
    assert report.unwrapped_time(clock, "d0", -1) == pytest.approx(report.unwrapped_time(clock, "d0", 63) - 125.0)
    assert report.unwrapped_time(clock, "d1", 5) == pytest.approx(float(clock.sample_time("d1", 5)))


def test_worst_offset_keeps_the_sign_in_both_orders():
    assert report.worst_offset([0.1, -0.3, 0.2]) == -0.3
    assert report.worst_offset([0.2, -0.3, 0.1]) == -0.3
    assert report.worst_offset([0.3, -0.1]) == 0.3
    assert report.worst_offset([-0.1, 0.3]) == 0.3
    with pytest.raises(ValueError):
        report.worst_offset([])


def test_worst_start_in_both_orders():
    assert report.worst_start([4, 8, 12], [50, 120, 30], 2500) == 1
    assert report.worst_start([12, 8, 4], [30, 120, 50], 2500) == 1
    assert report.worst_start([4, 8, 12], [50, None, 3000], 2500) == 2
    assert report.worst_start([4, 8, 12], [50, 2000, None], 2500) == 2
    with pytest.raises(ValueError):
        report.worst_start([4, 8], [50], 2500)


def test_step_limit_is_one_code_a_core_word():
    # one step of 2 UI / 64 = 1.953 ps a core word, two 2 GHz words
    assert report.step_limit_ps(UI) == pytest.approx(0.9766, abs=1e-4)


def test_slew_limit_halves_by_count():
    tried = []

    def holds(rate):
        tried.append(rate)
        return rate <= 0.3

    found = report.slew_limit(holds, 1.0, 6)
    assert len(tried) == 6
    assert 0.3 - 1.0 / 64 < found <= 0.3
    assert report.slew_limit(lambda rate: False, 1.0, 6) == 0.0
    assert report.slew_limit(lambda rate: True, 1.0, 6) == pytest.approx(1.0 - 1.0 / 64)


# TRACKING ON THE STREAM

def test_zero_drift_gives_the_locked_offset(locked):
    (offset, errors, words), copied, codes = tracked(locked, 0.0, 200)
    expected = report.worst_offset(copied.stream.phase_error_ui(code, slicer) for code in codes for slicer in ("d0", "d1"))
    assert words == 200 and errors == 0
    assert len(codes) == 400
    assert offset == pytest.approx(expected, abs=1e-9)
    assert abs(offset) < 0.15  # the locked swing, 0.105 UI with the lane's loop latency


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_drift_moves_the_code_with_the_data(locked, sign):
    # 0.02 ps over 1,200 2 GHz words is 24 ps, about 12.3 codes of 1.95 ps. The ends are
    # averaged over 100 blocks to take out the dither, which leaves 1,100 words of drift
    # between them, about 11.3 codes.
    (offset, errors, words), _, codes = tracked(locked, sign * 0.02, 600)
    assert words == 600 and errors == 0
    unwrapped = [0]
    for a, b in zip(codes, codes[1:]):
        unwrapped.append(unwrapped[-1] + report.code_step(a, b))
    moved = sum(unwrapped[-100:]) / 100 - sum(unwrapped[:100]) / 100
    assert 9.5 <= sign * moved <= 13
    assert abs(offset) < 0.15


@pytest.mark.parametrize("sign", [1, -1])
def test_fast_drift_lags_on_the_side_the_data_went(locked, sign):
    (offset, errors, words), _, codes = tracked(locked, sign * report.DRIFT_FAST_PS, 600)
    assert words == 600 and errors == 0
    assert 140 <= sign * moved_codes(codes) <= 170
    # Later data leaves the samples early, so the offset goes negative.
    assert -sign * offset > 0.05


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_above_the_step_limit_is_lost(locked, sign):
    offset, errors, words = locked.track(sign * 1.2, 600)
    assert words < 600
    assert abs(offset) >= report.LOST_UI
    assert errors > 0


def test_track_leaves_the_locked_lane_as_it_was(locked):
    settings = len(locked.stream.settings)
    first = locked.track(0.1, 50)
    assert len(locked.stream.settings) == settings
    assert locked.track(0.1, 50) == first


@pytest.mark.parametrize("rate, words", [(math.nan, 10), (math.inf, 10), ("0.02", 10), (True, 10), (None, 10),
                                         (0.02, 0), (0.02, -5), (0.02, 2.5)])
def test_garbled_drift_arguments_fail(locked, rate, words):
    with pytest.raises(ValueError):
        locked.track(rate, words)


def test_a_start_code_off_the_circle_fails(typical):
    with pytest.raises(ValueError):
        report.DriftRun(typical, 64, 10)


def test_garbled_params_fail_on_the_command_line(tmp_path, capsys):
    (tmp_path / "params.json").write_text('{"ui_ps": 62.5, "pulse_v": [0.1, ')
    assert report.main([str(tmp_path)]) != 0
    assert "not JSON" in capsys.readouterr().err


# REPORT

def test_report_prints_the_drift_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "params.json").write_text(TYPICAL.read_text())
    for name, value in (("LOCK_WORDS", 300), ("LOCK_CONFIRM_WORDS", 100), ("START_STRIDE", 32),
                        ("MIRROR_SPAN", 0), ("DITHER_SETTLE_WORDS", 100), ("DITHER_WORDS", 200),
                        ("DRIFT_WORDS", 300), ("DRIFT_SEARCH_WORDS", 300), ("DRIFT_SEARCH_STEPS", 4)):
        monkeypatch.setattr(report, name, value)
    assert report.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    assert figures["drift_rate_slow_ps_per_word"] == 0.02
    assert figures["drift_rate_fast_ps_per_word"] == report.DRIFT_FAST_PS
    assert figures["drift_words"] == 300
    assert figures["drift_errors"] == 0 and figures["drift_lost"] == 0
    assert 0 < figures["drift_offset_ui_slow"] <= figures["drift_offset_ui_fast"] == figures["drift_offset_ui"] < 0.3
    # four halvings of 0.977 ps reach 0.061 ps steps
    assert report.DRIFT_FAST_PS < figures["drift_slew_limit_ps_per_word"] < figures["drift_step_limit_ps_per_word"]
    assert figures["drift_step_limit_ps_per_word"] == pytest.approx(0.9766, abs=1e-4)
    around, near_mirror = report.lock_starts(report.LaneStream(report.load(tmp_path / "params.json"), start_code=0,
                                                               seed=report.SEED, neighbours="in_step").eye_centre_code())
    assert figures["drift_start_code"] in around + near_mirror

