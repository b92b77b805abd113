import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CASE = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case):
    code = datasheet.main([str(case / "run"), "--run-name", "run A", "--config", str(case / "signoff" / "lane.toml"),
                           "--pending", str(case / "signoff" / "pending"), "--document", str(case / "document.md")])
    return code, (case / "document.md").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` ")]
    assert len(lines) == 1, name
    return lines[0]


# KNOWN ANSWER

def test_values_sit_under_their_own_corners(case):
    code, text = run(case)
    assert code == 0
    assert "| tt | ss | ff | status |" in text
    line = row_line(text, "eye_height")
    assert "| lane | schematic | at least 120 | mV | 595.5 | 438.8 | 720.9 | met |" in line
    assert "| -0.03427 | 0.05626 | -0.05314 | met |" in row_line(text, "sample_offset")
    assert "| -0.094 to 0.094 |" in row_line(text, "sample_offset")


def test_swapped_corners_move_in_the_table(case):
    values = case / "run" / "spec" / "values.csv"
    edit(values, "eye_height,tt,595.5", "eye_height,tt,720.9x")
    edit(values, "eye_height,ff,720.9", "eye_height,ff,595.5")
    edit(values, "eye_height,tt,720.9x", "eye_height,tt,720.9")
    _, text = run(case)
    assert "| 720.9 | 438.8 | 595.5 | met |" in row_line(text, "eye_height")


def test_kind_names_model_rtl_and_flow(case):
    _, text = run(case)
    assert "| model | model |" in row_line(text, "timing_margin")
    assert "| logic | RTL |" in row_line(text, "lock_logic")
    assert "| flow | flow |" in row_line(text, "flow_route")
    assert "Run: run A." in text


def test_missed_row_carries_its_pending_reason(case):
    _, text = run(case)
    assert row_line(text, "timing_margin").endswith("| 0.5794 | 0.2 | 0.6006 | missed |")
    assert "- `timing_margin`, missed: the margin misses at ss" in text
    assert "- `dither`, missed (stretch): the dither ratio misses at tt" in text
    assert "- `flow_route`, not run: the flow is not built yet" in text


def test_rows_of_one_corner_leave_the_others_blank(case):
    _, text = run(case)
    assert "| 0.2258 |  |  | met |" in row_line(text, "energy")
    assert "| word clocks | 107 | met |" in row_line(text, "lock_logic")


def test_only_the_marked_blocks_change(case):
    _, text = run(case)
    assert "old specification" not in text and "old flow" not in text
    assert f"{datasheet.SPEC_BEGIN}\nRun: run A." in text
    assert "<!-- wire study: made by scripts/wire_study.py (make wire-study), do not edit -->\nwire table\n" in text
    assert text.endswith(f"{datasheet.FLOW_END}\n\nafter\n")


# MISSING FIGURES

def test_missing_corner_is_not_run_never_met(case):
    edit(case / "run" / "spec" / "values.csv", "eye_height,ss,438.8,mV,schematic\n", "")
    code, text = run(case)
    line = row_line(text, "eye_height")
    assert line.endswith("| 595.5 | not run | 720.9 | not run at ss |")
    assert "| met |" not in line
    assert "- `eye_height`, not run at ss: not on signoff/pending" in text
    assert code == 1


def test_missed_row_off_the_pending_list_returns_non_zero(case):
    edit(case / "signoff" / "pending", "lane:spec:timing_margin", "lane:spec:something_else")
    code, text = run(case)
    assert code == 1
    assert "- `timing_margin`, missed: not on signoff/pending" in text


def test_flow_table_reads_rows_and_the_flow_log(case):
    _, text = run(case)
    assert "| worst setup slack, slow corner | not run | ps | at least 0 | not run |" in text
    assert "| standard-cell area, sixteen lanes and the top | 12346 | um2 |" in text
    assert "| standard cells, sixteen lanes and the top | 5678 | cells |" in text
    assert "| total power, slow corner (vectorless) | not run | mW |  | not in the flow bench log |" in text


def test_flow_rows_when_the_flow_ran(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "flow_setup_slow,tt,-12.5,ps,configured\nflow_route,tt,0.0,violations,configured\n")
    edit(case / "run" / "spec" / "table.md", "| worst setup slack at the slow corner | at least 0 |  | ps |  |  |  | not measured |",
         "| worst setup slack at the slow corner | at least 0 | -12.5 | ps | tt | -12.5 | -12.5 | missed |")
    edit(case / "run" / "spec" / "table.md", "| detailed-route violations | at most 0 |  | violations |  |  |  | not measured |",
         "| detailed-route violations | at most 0 | 0 | violations | tt | 0 | 0 | met |")
    _, text = run(case)
    assert "| worst setup slack, slow corner | -12.5 | ps | at least 0 | missed |" in text
    assert "| detailed-route violations | 0 | violations | at most 0 | met |" in text


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("eye_height,ss,438.8,", "eye_height,ss,438.8.1,"),
    ("eye_height,ss,438.8,", "eye_height,ss,nan,"),
    ("eye_height,ss,438.8,mV", "eye_height,ss,438.8,V"),
    ("eye_height,ss,", "eye_heigth,ss,"),
    ("eye_height,ss,", "eye_height,sf,"),
    ("eye_height,ss,", "eye_height,tt,"),
    ("energy,tt,0.2258,pJ/bit,schematic", "energy,tt,0.2258,pJ/bit"),
])
def test_garbled_values_fail(case, old, new):
    edit(case / "run" / "spec" / "values.csv", old, new)
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_missing_values_fail(case):
    (case / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_missing_or_garbled_table_fails(case):
    table = case / "run" / "spec" / "table.md"
    edit(table, "| met on the schematic |\n| timing", "| passed |\n| timing")
    with pytest.raises(datasheet.DatasheetError):
        run(case)
    table.unlink()
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_values_for_a_row_signoff_did_not_measure_fail(case):
    edit(case / "run" / "spec" / "table.md", "| 438.8 | 720.9 | met on the schematic |", "| 438.8 | 720.9 | not measured |")
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_garbled_flow_log_fails(case):
    edit(case / "run" / "spec" / "flow" / "tt" / "command.log", "cell_area_um2 = 12345.7", "cell_area_um2 = 12x4")
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_bench_of_unknown_kind_fails(case):
    edit(case / "signoff" / "lane.toml", 'figure = "lane.sample_offset_ui"', 'figure = "scope.sample_offset_ui"')
    with pytest.raises(datasheet.DatasheetError):
        run(case)


def test_document_without_markers_fails(case):
    (case / "document.md").write_text("# Datasheet\n")
    with pytest.raises(datasheet.DatasheetError):
        run(case)


# PLOTS

def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_training_trace_reads_state_and_code():
    training = load_script("plot_training")
    states, codes = training.parse_trace("130 131 263 200 501 ")
    assert list(states) == [1, 1, 2, 2, 5]
    assert list(codes) == [30, 31, 63, 0, 1]
    values, words = training.broken(codes)
    assert list(values[:3]) == [30, 31, 63] and list(values[4:]) == [0, 1]
    assert list(words[:3]) == [0, 1, 2] and list(words[4:]) == [3, 4]
    assert values[3] != values[3] and words[3] != words[3]


@pytest.mark.parametrize("trace", ["", "101 1x1", "164", "701", "1011"])
def test_garbled_training_trace_fails(trace):
    training = load_script("plot_training")
    with pytest.raises(training.TraceError):
        training.parse_trace(trace)


def test_training_run_without_a_trace_fails(tmp_path):
    training = load_script("plot_training")
    path = tmp_path / "sixteen_lanes.json"
    path.write_text('{"lanes": {"0": {"case": "main", "centre": 1.5}}}')
    with pytest.raises(training.TraceError):
        training.read_run(path)
    with pytest.raises(training.TraceError):
        training.read_run(tmp_path / "none.json")


def test_bathtub_walls_close_as_the_rate_falls():
    import numpy as np

    bathtub = load_script("plot_bathtub")
    step, ui = 0.5, 62.5
    times = np.arange(0, 400, step)
    pulse = np.where((times >= 40) & (times < 40 + ui), 0.6, 0.0)
    params = {"pulse_v": pulse.tolist(), "step_ps": step, "ui_ps": ui, "vref_v": 0.3, "tx_jitter_pp_ps": 0.0,
              "crosstalk_v": {"aggr1": [0.0], "aggr3": [0.0]}}
    left, right = bathtub.walls(params, [1e-3, 1e-15])
    q_3, q_15 = 3.090, 7.941
    # linear interpolation puts each edge of the pulse half a sample early
    assert left[0] == pytest.approx(40 - step / 2 + q_3 * 0.4, abs=0.15)
    assert right[0] == pytest.approx(40 + ui - step / 2 - q_3 * 0.4, abs=0.15)
    assert right[1] - left[1] == pytest.approx(right[0] - left[0] - 2 * (q_15 - q_3) * 0.4, abs=0.15)
