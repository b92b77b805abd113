import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]

from lanes import ACQUIRE, TRIM, Bench, LaneSetup, band_distance, decode_code, decode_status, flag_names  # noqa: E402
from model.loop import code_lines  # noqa: E402


def lines_of(code):
    lines = code_lines(code)
    therm = sum(bit << n for n, bit in enumerate(lines[:16]))
    return therm, lines[16] | lines[17] << 1


def test_rtl_bench_decodes_every_code():
    assert [decode_code(*lines_of(code)) for code in range(64)] == list(range(64))


@pytest.mark.parametrize("therm, sign", [(0b101, 0), (0xFFFF, 0b11), (0, 0b01)])
def test_rtl_bench_rejects_bad_lines(therm, sign):
    with pytest.raises(ValueError):
        decode_code(therm, sign)


def test_rtl_bench_swapped_sign_lines_read_wrong():
    therm, sign = lines_of(20)
    swapped = (sign >> 1) | (sign & 1) << 1
    assert decode_code(therm, swapped) != 20


@pytest.mark.parametrize("code, centre, distance", [(35, 3.36, 0.36), (3, 35.36, 0.36), (19, 3.36, 15.64),
                                                    (0, 31.0, 1.0), (31, 0.5, 1.5)])
def test_rtl_bench_band_distance(code, centre, distance):
    assert band_distance(code, centre) == pytest.approx(distance)


def lock_after(trace, centre=3.4):
    bench = Bench(None, None, [LaneSetup(case="main", start_code=0)] + [None] * 15)
    bench.centres[0] = centre
    for state, code in trace:
        bench.words += 1
        bench.codes[0] = code
        bench._lock_tracking(0, state)
    return bench.lock_words(0)


def test_rtl_bench_lock_counts_from_acquire_to_the_last_excursion():
    trace = [(TRIM, 20)] * 5 + [(ACQUIRE, 20)] * 10 + [(ACQUIRE, 3)] * 4 + [(ACQUIRE, 9)] + [(ACQUIRE, 4)] * 30
    assert lock_after(trace) == 15


def test_rtl_bench_lock_takes_the_other_ui():
    trace = [(ACQUIRE, 20)] * 7 + [(ACQUIRE, 35)] * 20
    assert lock_after(trace) == 7


def test_rtl_bench_no_lock_when_outside_at_the_end():
    trace = [(ACQUIRE, 3)] * 20 + [(ACQUIRE, 19)]
    assert lock_after(trace) is None


def test_rtl_bench_traffic_is_prbs7_across_its_wrap():
    from lanes import TRAFFIC
    from model.loop import Prbs7Checker

    checker = Prbs7Checker()
    bits = [word >> n & 1 for k in range(300) for word in [TRAFFIC[k % len(TRAFFIC)]] for n in range(16)]
    assert checker.errors(bits) == 0
    bits[100] ^= 1
    assert Prbs7Checker().errors(bits) == 3


def test_rtl_bench_status_flags_from_their_bits():
    # receive overflow 3, receive underflow 7, transmit overflow 14, transmit underflow 15
    status = decode_status(5 | 1 << 3 | 37 << 8 | 1 << 15 | 6 << 16 | 3 << 24)
    assert status["fifo_flags"] == 0b1001
    fields = ("state", "fail_code", "code", "slip", "quarter_turns")
    assert [status[name] for name in fields] == [5, 0, 37, 6, 3]
    assert decode_status(1 << 7 | 1 << 14)["fifo_flags"] == 0b0110
    assert decode_status(0x3F3F_3F77 & ~(1 << 3 | 1 << 7 | 1 << 14 | 1 << 15))["fifo_flags"] == 0
    assert flag_names(0b0110) == "receive underflow, transmit overflow"
    assert flag_names(0) == "none"
