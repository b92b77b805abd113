import sys
from pathlib import Path

import pytest

from model import params as model_params

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from lanes import mirror_code, open_loop, silent_vref_shift  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.json"


@pytest.fixture(scope="module")
def typical():
    return model_params.load(TYPICAL)


def test_eye_centre_is_clean_and_the_mirror_reads_errors(typical):
    mirror = mirror_code(typical, jitter_ps_rms=0.4)
    votes, errors = open_loop(typical, (mirror + 16) % 64, 128, 1, jitter_ps_rms=0.4)
    assert errors == 0 and votes > 100
    votes, errors = open_loop(typical, mirror, 128, 1, jitter_ps_rms=0.4)
    assert errors > 100


def test_found_shift_is_silent_and_the_one_before_is_not(typical):
    shifts = [-10.0 * step for step in range(30)]
    shift, mirror = silent_vref_shift(typical, shifts, (1, 2), jitter_ps_rms=0.4)
    assert shift is not None and shift < 0
    assert mirror == mirror_code(typical, vref_shift_mv=shift, jitter_ps_rms=0.4)
    for offset in (-1, 0, 1):
        assert open_loop(typical, (mirror + offset) % 64, 256, 1, vref_shift_mv=shift, jitter_ps_rms=0.4)[0] == 0
    before = shift + 10.0
    mirror_before = mirror_code(typical, vref_shift_mv=before, jitter_ps_rms=0.4)
    assert any(open_loop(typical, (mirror_before + offset) % 64, 256, seed, vref_shift_mv=before,
                         jitter_ps_rms=0.4)[0] for offset in (-1, 0, 1) for seed in (1, 2))


def test_no_silent_shift_in_range_gives_none(typical):
    assert silent_vref_shift(typical, [0.0, -10.0], (1,), jitter_ps_rms=0.4) == (None, None)
