import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "cocotb" / "sequencer"
# The runner passes sys.path on to the simulator's Python.
sys.path[:0] = [str(ROOT / "tests"), str(ROOT)]


@pytest.fixture(scope="module")
def runner():
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "lane_sequencer.sv"], hdl_toplevel="lane_sequencer",
                 build_dir=BUILD, always=True, build_args=["-g2012"])
    return runner


@pytest.mark.parametrize("name", ["timeout_from_release", "timeout_after_late_enable", "timeout_after_disable",
                                  "valid_words_after_late_enable", "valid_words_before_enable"])
def test_rtl_sequencer(runner, name):
    results = runner.test(test_module="rtl_sequencer", hdl_toplevel="lane_sequencer", testcase=name,
                          build_dir=BUILD, test_dir=BUILD / name)
    text = Path(results).read_text()
    assert "<failure" not in text and "<error" not in text
    assert f'name="{name}"' in text
