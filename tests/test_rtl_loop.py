import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from model.report import CODE_DELAY_WORDS

ROOT = Path(__file__).resolve().parents[1]
# The runner passes sys.path on to the simulator's Python.
sys.path[:0] = [str(ROOT / "tests"), str(ROOT)]


def run_case(sources, toplevel, module, folder, case, testcase=None):
    """Builds the sources in Icarus, runs one cocotb module and returns its build folder."""
    runner = get_runner("icarus")
    build = ROOT / "build" / "cocotb" / folder
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, always=True, build_args=["-g2012"])
    options = {"testcase": testcase} if testcase else {}
    results = runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build, test_dir=build, **options)
    text = Path(results).read_text()
    assert "<failure" not in text and "<error" not in text
    assert f'name="{case}"' in text
    return build


def test_rtl_loop_filter_matches_model():
    run_case([ROOT / "rtl" / "loop_filter.sv"], "loop_filter", "rtl_loop", "loop", "loop_matches_model",
             testcase="loop_matches_model")


def test_rtl_retiming_model():
    run_case([ROOT / "rtl" / "loop_filter.sv"], "loop_filter", "rtl_loop", "retiming", "retiming_model",
             testcase="retiming_model")


def test_rtl_lane_loop_latency():
    """Words of votes at rx_word to the new code in pi's retiming flops, in 2 GHz steps."""
    build = run_case(sorted((ROOT / "rtl").glob("*.sv")), "lane_core", "rtl_loop", "lane_latency", "lane_loop_latency",
                     testcase="lane_loop_latency")
    delays = [int(value) for value in (build / "lane_loop_latency.txt").read_text().split()]

    # The model's votes of core word k reach the code in force at word k + 1 + CODE_DELAY_WORDS,
    # one step sooner for a vote in the second half of the word. The RTL's longest case must be
    # one of those two, and the FIFO's phase and the code's arrival at pi take up to four steps off it.
    longest = 2 * (CODE_DELAY_WORDS + 1)
    assert delays == list(range(delays[-1] - 4, delays[-1] + 1)), f"RTL {delays} steps"
    assert longest - 1 <= delays[-1] <= longest, f"RTL {delays} steps against the model's {longest - 1} and {longest}"


def test_rtl_code_lines_match_model():
    run_case([ROOT / "rtl" / "code_lines.sv"], "code_lines", "rtl_code_lines", "code_lines", "lines_match_model")


def test_rtl_registers():
    sources = [ROOT / "rtl" / "apb_bus.sv", ROOT / "rtl" / "lane_registers.sv", ROOT / "tests" / "cases" / "registers_top.sv"]
    run_case(sources, "registers_top", "rtl_registers", "registers", "registers")


def test_rtl_mirror_detector():
    run_case([ROOT / "rtl" / "mirror_detector.sv"], "mirror_detector", "rtl_mirror", "mirror", "turns")
