import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def marker_parameters():
    found = {}
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        for value in re.findall(r"MARKER\s*=\s*16'h([0-9a-fA-F_]+)", path.read_text()):
            found[path.name] = int(value.replace("_", ""), 16)
    return found


def bits(word):
    return [(word >> n) & 1 for n in range(16)]


def rotations(word):
    return {((word >> n) | (word << (16 - n))) & 0xFFFF for n in range(16)}


def runs_before_transitions(word):
    """Run lengths ending at rising and at falling transitions of the repeated word."""
    stream = bits(word) * 3
    rising, falling = set(), set()
    length = 1
    for n in range(1, len(stream)):
        if stream[n] == stream[n - 1]:
            length += 1
            continue
        if 16 <= n < 32:
            (rising if stream[n] else falling).add(length)
        length = 1
    return rising, falling


def marker_ok(word):
    rising, falling = runs_before_transitions(word)
    return (len(rotations(word)) == 16
            and 1 in rising and max(rising, default=0) >= 3
            and 1 in falling and max(falling, default=0) >= 3)


def test_rtl_marker_is_one_value():
    found = marker_parameters()
    assert found, "no MARKER parameter in rtl/"
    assert len(set(found.values())) == 1, found


def test_rtl_marker_properties():
    marker = next(iter(marker_parameters().values()))
    assert len(rotations(marker)) == 16
    rising, falling = runs_before_transitions(marker)
    assert 1 in rising and max(rising) >= 3, rising
    assert 1 in falling and max(falling) >= 3, falling


@pytest.mark.parametrize("word", [0x0001, 0x0003, 0x00FF, 0xAAAA, 0x0F0F, 0x5555])
def test_rtl_marker_check_rejects_known_bad_words(word):
    assert not marker_ok(word)


def test_rtl_marker_runs_known_answer():
    # 0x4F1A from bit 0: 0101 1000 1111 0010
    assert runs_before_transitions(0x4F1A) == ({1, 2, 3}, {1, 2, 4})
