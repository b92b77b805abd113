import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import synth_timing  # noqa: E402
from synth_timing import ReportError  # noqa: E402

LIBERTY = """
library (demo) {
  cell (INVx1) {
    area : 0.04;
    pin (A) { direction : input; }
  }
  cell (DFFx1) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
  }
  cell (LATx1) {
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
  }
}
"""

NETLIST = """
module \\sub$top.lanes[0].one (a, y);
  input a;
  INVx1 _1_ (
    .A(a)
  );
  DFFx1 \\state$_DFF_P_  (
    .D(a)
  );
endmodule
module \\sub$top.lanes[1].one (a, y);
  input a;
  INVx1 _1_ (
    .A(a)
  );
  INVx1 _2_ (
    .A(a)
  );
  DFFx1 \\state$_DFF_P_  (
    .D(a)
  );
endmodule
module top (a, y);
  input a;
  \\sub$top.lanes[0].one  \\lanes[0].one  (
    .a(a)
  );
  \\sub$top.lanes[1].one  \\lanes[1].one  (
    .a(a)
  );
  LATx1 hold (
    .D(a)
  );
endmodule
"""

TIMING = """
norvane setup
Group                                  Slack
--------------------------------------------
clk_core                              -12.50
path delay                            208.24
rx_clk_0                               38.63

norvane hold
Group                                  Slack
--------------------------------------------
clk_core                                3.00
rx_clk_0                               -9.81

norvane end
"""


def test_liberty_marks_flops_and_latches():
    assert synth_timing.liberty_cells(LIBERTY) == {"INVx1": False, "DFFx1": True, "LATx1": True}


def test_liberty_without_cells_fails():
    with pytest.raises(ReportError):
        synth_timing.liberty_cells("library (demo) { }")


def test_cells_and_flops_by_module():
    cells = synth_timing.liberty_cells(LIBERTY)
    counts = synth_timing.count_cells(synth_timing.netlist_modules(NETLIST), cells, "top")
    # two lanes of 2 and 3 cells with one flop each, and a latch in the top
    assert counts["sub"] == [2, 5, 2]
    assert counts["top (own)"] == [1, 1, 1]
    assert counts["total"] == [1, 6, 3]


def test_unknown_cell_fails():
    cells = {"INVx1": False}
    with pytest.raises(ReportError):
        synth_timing.count_cells(synth_timing.netlist_modules(NETLIST), cells, "top")


def test_missing_top_fails():
    cells = synth_timing.liberty_cells(LIBERTY)
    with pytest.raises(ReportError):
        synth_timing.count_cells(synth_timing.netlist_modules(NETLIST), cells, "norvane_top")


def test_slack_tables_and_worst_group():
    setup = synth_timing.group_slacks(TIMING, "setup")
    hold = synth_timing.group_slacks(TIMING, "hold")
    assert setup == {"clk_core": -12.5, "path delay": 208.24, "rx_clk_0": 38.63}
    assert synth_timing.worst(setup) == ("clk_core", -12.5)
    assert synth_timing.worst(hold) == ("rx_clk_0", -9.81)


def test_missing_check_shows_a_dash():
    hold = synth_timing.group_slacks(TIMING, "hold")
    assert synth_timing.slack_text(hold, "clk_core") == "3.0"
    assert synth_timing.slack_text(hold, "path delay") == "-"


def test_worst_in_either_order():
    assert synth_timing.worst({"a": 5.0, "b": -3.0}) == ("b", -3.0)
    assert synth_timing.worst({"b": -3.0, "a": 5.0}) == ("b", -3.0)


def test_missing_or_garbled_table_fails():
    with pytest.raises(ReportError):
        synth_timing.group_slacks(TIMING.replace("norvane hold", "norvane other"), "hold")
    with pytest.raises(ReportError):
        synth_timing.group_slacks(TIMING.replace("-12.50", "n/a"), "setup")
    with pytest.raises(ReportError):
        synth_timing.group_slacks("norvane setup\nGroup Slack\n-----\nnorvane hold\n", "setup")
