import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]

from figures import flag_count, lag_changes, lag_range, lanes_above_zero, lanes_of, total, worst  # noqa: E402
from model.loop import Prbs7Checker  # noqa: E402
from model.params import load  # noqa: E402
from model.stream import LaneStream  # noqa: E402
from traffic import (ONES, PRBS, PRBS7_WORDS, READY_RUNS, READY_WORDS, ZEROS, AlignmentError, Traffic,  # noqa: E402
                     compare, final_lag, ready_traffic, word_lag, word_offset)

LAG = 8


def take(traffic, count):
    return [traffic.word() for _ in range(count)]


def bits_of(words):
    return [word >> n & 1 for word in words for n in range(16)]


def words_of(bits):
    return [sum(bit << n for n, bit in enumerate(bits[16 * k:16 * k + 16])) for k in range(len(bits) // 16)]


def deliver(sent, lag=LAG, slip_at=None, slip=0, fill=0x5A5A):
    """The sent words lag words late, with the bit stream moved by slip bits from bit slip_at on.
    A positive slip drops bits, so later bits arrive early, and a negative one repeats a bit."""
    bits = bits_of(sent)
    if slip_at is not None:
        if slip > 0:
            bits = bits[:slip_at] + bits[slip_at + slip:] + [0] * slip
        else:
            bits = bits[:slip_at] + bits[slip_at:slip_at + 1] * -slip + bits[slip_at:len(bits) + slip]
    return [fill] * lag + words_of(bits)[:len(sent) - lag]


# TRAFFIC

def test_ready_traffic_runs_and_repeats():
    words = take(ready_traffic(), 2 * READY_WORDS)
    assert READY_WORDS == 626
    assert words[:64] == PRBS7_WORDS[:64]
    assert words[64] == ZEROS and words[65:97] == PRBS7_WORDS[64:96]
    assert words[97] == ONES
    assert words[READY_WORDS - 64 - 128:READY_WORDS - 64] == [ONES] * 128
    assert words[READY_WORDS:] != words[:READY_WORDS]   # PRBS7 carries on, it does not restart
    counts = {word: sum(item == word for item in words[:READY_WORDS]) for word in (ZEROS, ONES)}
    assert counts == {ZEROS: 145, ONES: 145}


def test_prbs_runs_carry_on_across_idle_runs():
    words = take(Traffic(((PRBS, 10), (ZEROS, 5), (PRBS, 10))), 25)
    prbs = [word for n, word in enumerate(words) if not 10 <= n < 15]
    assert prbs == PRBS7_WORDS[:20]
    assert Prbs7Checker().errors(bits_of(prbs)) == 0


def test_endless_run_never_ends():
    words = take(Traffic(((ONES, 3), (ZEROS, None), (PRBS, 4))), 500)
    assert words[:3] == [ONES] * 3 and set(words[3:]) == {ZEROS}


@pytest.mark.parametrize("runs", [(), ((PRBS, 0),), ((0x10000, 4),), (("idle", 4),)])
def test_bad_runs_are_refused(runs):
    with pytest.raises(ValueError):
        Traffic(runs)


# ALIGNMENT

def test_lag_of_ready_traffic():
    sent = take(ready_traffic(), 400)
    assert word_lag(sent, deliver(sent), 4, 124, 40) == LAG
    assert word_lag(sent, deliver(sent, lag=23), 4, 124, 40) == 23


def test_lag_beyond_the_search_fails():
    sent = take(ready_traffic(), 400)
    with pytest.raises(AlignmentError):
        word_lag(sent, deliver(sent, lag=41), 4, 124, 40)


def test_a_stream_one_bit_late_fits_prbs7_but_not_ready_traffic():
    # One bit is eight PRBS7 words, so PRBS7 alone aligns the late stream eight words off.
    prbs = take(Traffic(((PRBS, None),)), 400)
    assert word_lag(prbs, deliver(prbs, slip_at=0, slip=-1), 16, 124, 40) == LAG + 8
    assert word_lag(prbs, deliver(prbs, slip_at=0, slip=1), 16, 124, 40) == LAG - 8
    sent = take(ready_traffic(), 400)
    for slip in (-1, 1):
        with pytest.raises(AlignmentError):
            word_lag(sent, deliver(sent, slip_at=0, slip=slip), 4, 124, 40)


def test_garbled_or_short_delivery_fails():
    sent = take(ready_traffic(), 400)
    rng = random.Random(3)
    with pytest.raises(AlignmentError):
        word_lag(sent, [rng.randrange(1 << 16) for _ in sent], 4, 124, 40)
    with pytest.raises(AlignmentError):
        word_lag(sent, deliver(sent)[:150], 4, 124, 40)
    with pytest.raises(AlignmentError):
        word_lag(sent, deliver(sent), 4, 0, 40)


def test_constant_words_fit_every_lag():
    sent = [ZEROS] * 300
    with pytest.raises(AlignmentError, match="lags"):
        word_lag(sent, deliver(sent, fill=ZEROS), 4, 124, 40)


# LAG AT THE END

def test_end_lag_steps_back_out_of_an_idle_run():
    # The last window the delivered words cover, sent words 436 to 559, lies in
    # the 128 words of ones near the end of READY traffic.
    sent = take(ready_traffic(), 600)
    assert sent[436:560] == [ONES] * 124 and sent[374] != ONES
    assert final_lag(sent, deliver(sent), 124, 40, 4) == LAG
    with pytest.raises(AlignmentError, match="single lag"):
        final_lag(sent, deliver(sent), 124, 40, 400)


@pytest.mark.parametrize("change, lag", [("drop", LAG - 1), ("repeat", LAG + 1)])
def test_end_lag_follows_a_word_dropped_or_repeated(change, lag):
    sent = take(Traffic(((PRBS, None),)), 600)
    delivered = deliver(sent)
    if change == "drop":
        delivered = delivered[:300] + delivered[301:] + [0x5A5A]
    else:
        delivered = delivered[:300] + delivered[300:301] + delivered[300:-1]
    assert word_lag(sent, delivered, 4, 124, 40) == LAG
    assert final_lag(sent, delivered, 124, 40, 4) == lag


def test_end_lag_fails_on_garbled_constant_or_short_words():
    sent = take(Traffic(((PRBS, None),)), 600)
    delivered = deliver(sent)
    delivered[-100] ^= 1
    with pytest.raises(AlignmentError, match="no lag"):
        final_lag(sent, delivered, 124, 40, 4)
    with pytest.raises(AlignmentError, match="single lag"):
        final_lag([ZEROS] * 600, deliver([ZEROS] * 600, fill=ZEROS), 124, 40, 4)
    with pytest.raises(AlignmentError):
        final_lag(sent[:150], deliver(sent)[:150], 124, 40, 4)


# SHIFTED WORDS

def test_clean_delivery_has_no_shifted_word():
    sent = take(ready_traffic(), 800)
    result = compare(sent, deliver(sent), LAG, 4, 800 - LAG)
    assert (result.words, result.shifted, result.wrong) == (800 - LAG - 4, 0, 0)


@pytest.mark.parametrize("slip", [1, -1, 3])
def test_rotation_counts_every_later_word(slip):
    sent = take(Traffic(((PRBS, None),)), 300)
    delivered = deliver(sent, slip_at=16 * 100 + 5, slip=slip)
    result = compare(sent, delivered, LAG, 4, 300 - LAG)
    # word 100 holds the slip, and every word after it is moved by slip bits
    assert result.shifted == 300 - LAG - 101
    assert result.wrong == 1
    assert (result.first_shifted, result.first_offset) == (101, slip)


def test_rotation_inside_an_idle_run_shows_once_traffic_returns():
    sent = take(Traffic(((PRBS, 50), (ZEROS, 200), (ONES, 200), (PRBS, None))), 600)
    delivered = deliver(sent, slip_at=16 * 120, slip=-1)
    result = compare(sent, delivered, LAG, 4, 600 - LAG)
    # the one shifted word in the idle runs is the first word of ones
    assert result.shifted == 1 + (600 - LAG - 450)
    assert result.wrong == 0
    assert (result.first_shifted, result.first_offset) == (250, -1)
    # and the PRBS7 checker sees no error in the rotated traffic after the runs
    assert Prbs7Checker().errors(bits_of(delivered[460:])) == 0


def test_a_bit_error_is_wrong_not_shifted():
    sent = take(Traffic(((PRBS, None),)), 200)
    delivered = deliver(sent)
    delivered[60] ^= 1 << 7
    result = compare(sent, delivered, LAG, 4, 200 - LAG)
    assert (result.shifted, result.wrong, result.first_wrong) == (0, 1, 60 - LAG)


def test_the_nearest_offset_wins():
    low = [ZEROS, 0x0003, ZEROS]
    assert word_offset(low, 1, 0x0006) == -1
    assert word_offset(low, 1, 0x0001) == 1
    assert word_offset(low, 1, 0x0005) is None
    # zeros fit +2 to +16 and -16 here, and -2 to -16 and +16 in the mirror image
    assert word_offset(low, 1, ZEROS) == 2
    assert word_offset([ZEROS, 0xC000, ZEROS], 1, ZEROS) == -2


def test_compare_refuses_words_it_does_not_hold():
    sent = take(ready_traffic(), 100)
    delivered = deliver(sent)
    with pytest.raises(ValueError):
        compare(sent, delivered, LAG, 0, 50)
    with pytest.raises(ValueError):
        compare(sent, delivered, LAG, 4, 100 - LAG + 1)
    with pytest.raises(ValueError):
        compare(sent, delivered[:50], LAG, 4, 60)


# LINK MODEL WITH IDLE DATA

def test_constant_data_gives_no_votes():
    params = load(ROOT / "tests" / "cases" / "model" / "typical.json")
    for word in (0x00, 0xFF):
        stream = LaneStream(params, start_code=10, seed=1, jitter_ps_rms=0.4)
        rng = random.Random(5)
        votes = []
        for step in range(300):
            bits = [rng.randrange(2) for _ in range(8)] if step < 100 else [word >> n & 1 for n in range(8)]
            votes.append(sum(stream.step(bits, 10, (32,) * 4, False)[8:]))
        assert sum(votes[:100]) > 100
        assert sum(votes[100 + stream.latency + 2:]) == 0


# FIGURES

def result_of(*outcomes):
    return {"run": "long_idle", "lanes": {str(lane): outcome for lane, outcome in enumerate(outcomes)}}


def test_figures_sum_and_count_lanes():
    lanes = lanes_of(result_of({"idle_shifted": 0}, {"idle_shifted": 276}, {"idle_shifted": 3}))
    assert total(lanes, "idle_shifted") == 279
    assert lanes_above_zero(lanes, "idle_shifted") == 2


@pytest.mark.parametrize("order", [(52, 914), (914, 52)])
def test_worst_lock_in_both_orders(order):
    lanes = lanes_of(result_of(*({"lock_words": value} for value in order)))
    assert worst(lanes, "lock_words") == 914


def test_quarter_turns_come_from_the_status():
    lanes = lanes_of(result_of({"status": {"quarter_turns": 1}}, {"status": {"quarter_turns": 2}}))
    assert total(lanes, "quarter_turns") == 3


def test_a_lane_without_the_figure_gives_none():
    lanes = lanes_of(result_of({"idle_shifted": 0}, {"problems": ["script did not finish"]}))
    assert total(lanes, "idle_shifted") is None
    assert lanes_above_zero(lanes, "idle_shifted") is None
    assert worst(lanes, "idle_shifted") is None
    assert total(lanes_of(result_of({}, {})), "quarter_turns") is None


def test_a_run_without_lanes_fails():
    with pytest.raises(ValueError):
        lanes_of({"run": "long_idle", "lanes": {}})


def delivered_at(lag, end_lag, key="delivery"):
    return {key: {"lag": lag, "end_lag": end_lag}}


def test_lag_figures_count_moved_lanes_and_span():
    lanes = lanes_of(result_of(delivered_at(8, 8), {**delivered_at(9, 9), **delivered_at(9, 10, "quiet_delivery")},
                               {"problems": []}, delivered_at(11, 11, "idle_delivery")))
    assert lag_changes(lanes) == 1
    assert lag_range(lanes) == (8, 11)


def test_lag_figures_without_an_end_lag_or_any_check():
    assert lag_changes(lanes_of(result_of(delivered_at(8, 8), delivered_at(8, None)))) is None
    assert lag_range(lanes_of(result_of({"problems": []}))) is None


@pytest.mark.parametrize("order", [(0b0101, 0), (0, 0b0101)])
def test_flag_count_in_both_orders(order):
    lanes = lanes_of(result_of(*({"fifo_flags": value} for value in order), {"fifo_flags": 0b1000}))
    assert flag_count(lanes) == 3


def test_flag_count_without_a_status_read_gives_none():
    assert flag_count(lanes_of(result_of({"fifo_flags": 0}, {"problems": ["no result"]}))) is None
