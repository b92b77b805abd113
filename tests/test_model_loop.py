import subprocess
from itertools import product
from pathlib import Path

import pytest

from model.loop import (I_MAX, I_MIN, ONE_CODE, AcquireLoop, LoopFilter, MirrorDetector, Prbs7,
                        Prbs7Checker, alexander, circular_distance, clamp_gains, code_lines,
                        prbs7_sequence, single_edge)

ROOT = Path(__file__).resolve().parents[1]


# DETECTOR RULES

def test_single_edge_votes_late_only_on_a_rise_and_early_only_on_a_fall():
    expected = {(0, 1, 1): (1, 0), (1, 1, 0): (0, 1)}
    for bit, edge, next_bit in product((0, 1), repeat=3):
        assert single_edge(bit, edge, next_bit) == expected.get((bit, edge, next_bit), (0, 0)), (bit, edge, next_bit)


def test_alexander_votes_on_every_transition():
    expected = {(0, 1, 1): (1, 0), (0, 0, 1): (0, 1), (1, 0, 0): (1, 0), (1, 1, 0): (0, 1)}
    for bit, edge, next_bit in product((0, 1), repeat=3):
        assert alexander(bit, edge, next_bit) == expected.get((bit, edge, next_bit), (0, 0)), (bit, edge, next_bit)


def test_rules_on_a_sampled_sequence():
    # Bits 0 1 1 0 1 0 0 with every edge sample taken after its crossing (e = next bit).
    bits = [0, 1, 1, 0, 1, 0, 0]
    late_sampling = [single_edge(a, b, b) for a, b in zip(bits, bits[1:])]
    assert late_sampling == [(1, 0), (0, 0), (0, 0), (1, 0), (0, 0), (0, 0)]
    early_sampling = [single_edge(a, a, b) for a, b in zip(bits, bits[1:])]
    assert early_sampling == [(0, 0), (0, 0), (0, 1), (0, 0), (0, 1), (0, 0)]
    assert [alexander(a, b, b) for a, b in zip(bits, bits[1:])] == [(1, 0), (0, 0), (1, 0), (1, 0), (1, 0), (0, 0)]


# LOOP FILTER

def test_filter_by_hand():
    # Every step lands one word after its votes; a word with no vote only lands the one held.
    loop = LoopFilter(kp=4, ki=8, code=10)
    assert loop.update(late=0, early=3) == 10
    assert (loop.integral, loop.phase) == (0, 10 * ONE_CODE)
    assert loop.update(late=0, early=16) == 10
    assert (loop.integral, loop.phase) == (48, 10 * ONE_CODE + 12336)
    assert loop.update(late=5, early=0) == 11  # 65840 clamps to one code
    assert (loop.integral, loop.phase) == (304, 11 * ONE_CODE + 12336)
    assert loop.update(late=0, early=0) == 10
    assert (loop.integral, loop.phase) == (224, 10 * ONE_CODE + 57616)


def test_filter_with_other_gains():
    loop = LoopFilter(kp=6, ki=10, code=0)
    loop.update(late=0, early=7)
    loop.update(late=9, early=0)
    assert (loop.integral, loop.phase) == (7, 7 * 1024 + 7)
    loop.update(late=0, early=0)
    assert (loop.integral, loop.phase) == (-2, (1 << 22) + 7 * 1024 + 7 - 9 * 1024 - 2)


def test_idle_words_hold_phase_and_integral():
    loop = LoopFilter(kp=4, ki=8, code=30)
    for _ in range(200):
        loop.update(late=0, early=6)
    loop.update(late=0, early=0)
    held = (loop.phase, loop.integral)
    assert loop.integral == 200 * 96
    for _ in range(5000):
        assert loop.update(late=0, early=0) == held[0] >> 16
    assert (loop.phase, loop.integral) == held


def test_equal_votes_add_the_integral():
    loop = LoopFilter(kp=4, ki=8, code=30)
    loop.integral = 1000
    loop.update(late=4, early=4)
    loop.update(late=0, early=0)
    assert (loop.phase, loop.integral) == (30 * ONE_CODE + 1000, 1000)


def test_load_and_quarter_step_drop_the_held_step():
    loop = LoopFilter(kp=4, ki=8, code=30)
    loop.update(late=0, early=16)
    assert loop.quarter_step() == 31
    loop.update(late=0, early=0)
    assert (loop.phase, loop.integral) == (31 * ONE_CODE, 0)

    loop.update(late=16, early=0)
    assert loop.load(12) == 12
    loop.update(late=0, early=0)
    assert (loop.phase, loop.integral) == (12 * ONE_CODE, 0)


def test_net_late_votes_move_the_code_down():
    loop = LoopFilter(code=32)
    for _ in range(40):
        loop.update(late=6, early=1)
    assert loop.code < 32
    loop = LoopFilter(code=32)
    for _ in range(40):
        loop.update(late=1, early=6)
    assert loop.code > 32


def test_integral_saturates_both_ways():
    loop = LoopFilter(code=0)
    loop.integral = I_MAX - 100
    loop.update(late=0, early=16)
    loop.update(late=16, early=0)
    assert loop.integral == I_MAX
    assert loop.phase == ONE_CODE
    loop.integral = I_MIN + 100
    loop.update(late=0, early=0)
    assert loop.integral == I_MIN
    assert loop.phase == 0


def test_phase_wraps_both_ways():
    loop = LoopFilter(code=63)
    loop.phase = 63 * ONE_CODE + ONE_CODE - 1
    loop.update(late=0, early=16)
    assert loop.update(late=0, early=0) == 0
    assert loop.phase == ONE_CODE - 1  # 65792 clamps to one code
    loop = LoopFilter(code=0)
    loop.update(late=16, early=0)
    assert loop.update(late=0, early=0) == 63
    assert loop.phase == (1 << 22) - ONE_CODE


def test_gain_clamps():
    assert clamp_gains(4, 8) == (4, 8)
    assert clamp_gains(2, 20) == (4, 12)
    assert clamp_gains(12, 12) == (8, 8)
    assert clamp_gains(6, 12) == (6, 10)
    assert clamp_gains(10, 8) == (8, 8)
    assert LoopFilter(kp=0, ki=0).kp == 4


def test_filter_rejects_impossible_votes():
    with pytest.raises(ValueError):
        LoopFilter().update(late=17, early=0)
    with pytest.raises(ValueError):
        LoopFilter().update(late=-1, early=0)
    with pytest.raises(ValueError):
        LoopFilter(code=64)
    with pytest.raises(ValueError):
        LoopFilter().load(-1)


# MIRROR DETECTOR

def run_window(codes, errors, votes, start=10):
    detector = MirrorDetector(start)
    results = [detector.observe(c, e, v) for c, e, v in zip(codes, errors, votes)]
    assert not any(results[:-1])
    return results[-1]


def test_mirror_turns_on_errors_with_the_code_held():
    held = [10] * 64
    assert run_window(held, [1] * 33 + [0] * 31, [1] * 64)
    assert not run_window(held, [1] * 32 + [0] * 32, [1] * 64)


def test_mirror_turns_on_a_window_with_no_vote():
    assert run_window([10] * 64, [0] * 64, [0] * 64)
    assert not run_window([10] * 64, [0] * 64, [0] * 63 + [2])


def test_mirror_takes_the_largest_distance_in_either_order():
    errors, votes = [1] * 64, [1] * 64
    away_first = [13] + [10] * 63
    away_last = [10] * 63 + [13]
    assert not run_window(away_first, errors, votes)
    assert not run_window(away_last, errors, votes)
    assert run_window([12] + [10] * 63, errors, votes)
    assert run_window([10] * 63 + [8], errors, votes)


def test_mirror_distance_is_circular():
    assert circular_distance(1, 63) == 2
    assert circular_distance(63, 1) == 2
    assert circular_distance(40, 8) == 32
    assert run_window([1] * 64, [1] * 64, [1] * 64, start=63)
    assert not run_window([2] * 64, [1] * 64, [1] * 64, start=63)


def test_quarter_turn_steps_sixteen_words_ignoring_votes():
    loop = AcquireLoop(code=5)
    for _ in range(64):
        assert loop.word(late=0, early=0, errors=0) == 5
    loop.filter.integral = 1000
    codes = [loop.word(late=16, early=0, errors=5) for _ in range(16)]
    assert codes == list(range(6, 22))
    assert loop.filter.integral == 0
    assert loop.turns == 1
    assert loop.word(late=0, early=16, errors=0) == 21
    assert loop.word(late=0, early=0, errors=0) == 22


def test_no_turn_without_the_detector():
    loop = AcquireLoop(code=5, mirror=False)
    for _ in range(200):
        loop.word(late=0, early=0, errors=9)
    assert loop.code == 5 and loop.turns == 0


# PRBS7

def test_prbs7_sequence():
    bits = prbs7_sequence(254)
    assert bits[:7] == [1] * 7
    assert bits[7:14] == [0, 0, 0, 0, 0, 0, 1]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    generator = Prbs7()
    assert generator.bits(100) + generator.bits(154) == bits


def test_checker_counts_three_errors_for_one_flipped_bit():
    bits = prbs7_sequence(300)
    assert Prbs7Checker().errors(bits) == 0
    bits[150] ^= 1
    assert Prbs7Checker().errors(bits) == 3
    checker = Prbs7Checker()
    assert sum(checker.errors(bits[n:n + 16]) for n in range(0, 288, 16)) == 3


# CODE LINES

def test_code_lines_match_the_lane_bench():
    script = (
        f"source {ROOT / 'benches' / 'lib' / 'code.tcl'}\n"
        "for {set c 0} {$c < 64} {incr c} { puts [join [code::lines $c] {}] }\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    rows = result.stdout.split()
    assert len(rows) == 64
    for code, row in enumerate(rows):
        assert "".join(map(str, code_lines(code))) == row, code


def test_code_lines_known_rows():
    assert code_lines(5) == [1] * 5 + [0] * 11 + [0, 0]
    assert code_lines(20) == [1] * 12 + [0] * 4 + [1, 0]
    assert code_lines(47) == [1] * 15 + [0] + [1, 1]
    with pytest.raises(ValueError):
        code_lines(64)
