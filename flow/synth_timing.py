#!/usr/bin/env python3
import argparse
import gzip
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "norvane_top.sdc"
TOP = "norvane_top"

SESSION = """\
foreach library {@LIBRARIES@} {
    read_liberty $library
}
read_verilog @NETLIST@
link_design @TOP@
read_sdc @SDC@

# RESET NETS
# Before the flow's repair_design a reset net is one driver for every
# register of its domain, tens of nanoseconds of slew. Like the clocks, the
# nets are timed ideal here from the output of each synchroniser on.
proc leaf_driver {net} {
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] eq "output" && ![get_property [get_cells -of_objects $pin] is_hierarchical]} {
            return $pin
        }
    }
    # A net inside a kept module carries its port's name, which leads out.
    set port [get_pins -quiet [get_full_name $net]]
    if {$port ne ""} {
        set outer [get_nets -quiet -of_objects $port]
        if {$outer ne "" && [get_full_name $outer] ne [get_full_name $net]} {
            return [leaf_driver $outer]
        }
    }
    return ""
}

set reset_nets {}
foreach pin [get_pins -hierarchical {*/RESETN */SETN}] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne ""} { dict set reset_nets [get_full_name $net] $net }
}
set ideal {}
dict for {name net} $reset_nets {
    set driver [leaf_driver $net]
    while {$driver ne "" && ![dict exists $ideal [get_full_name $driver]]} {
        set cell [get_cells -of_objects $driver]
        if {![get_property $cell is_buffer] && ![get_property $cell is_inverter]} break
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        dict set ideal [get_full_name $driver] 1
        set_assigned_delay -cell -from $inputs -to $driver 0
        set_assigned_transition 0 $driver
        set driver [leaf_driver [get_nets -of_objects $inputs]]
    }
}
puts "norvane ideal reset drivers [dict size $ideal] of [dict size $reset_nets] nets"

puts "norvane setup"
report_checks -path_delay max -format slack_only
puts "norvane hold"
report_checks -path_delay min -format slack_only
puts "norvane end"
report_checks -path_delay max -group_path_count 1 -digits 1 > @PATHS@
"""


class ReportError(Exception):
    pass


# LIBERTY
def liberty_cells(text):
    """{cell name: True if it holds state} from the text of one Liberty file."""
    headers = list(re.finditer(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M))
    if not headers:
        raise ReportError("no cell in the Liberty text")
    cells = {}
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        body = text[header.end():end]
        cells[header.group(1)] = re.search(r'^\s*(ff|latch|ff_bank|latch_bank)\s*\(', body, re.M) is not None
    return cells


def read_liberty(path):
    path = Path(path)
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        return liberty_cells(handle.read())


# NETLIST
def netlist_modules(text):
    """{module: [(type, instance)]} from a Verilog netlist as Yosys writes it."""
    modules = {}
    for match in re.finditer(r'^module\s+(\S+)\s*\(.*?^endmodule', text, re.M | re.S):
        name = match.group(1).lstrip("\\")
        modules[name] = [(kind.lstrip("\\"), instance.lstrip("\\"))
                         for kind, instance in re.findall(r'^\s+(\S+)\s+(\S+)\s*\(\s*$', match.group(0), re.M)
                         if kind != "module"]
    if not modules:
        raise ReportError("no module in the netlist")
    return modules


def module_kind(name):
    """The source module of a name that the frontend gave one instance, as lane$norvane_top.lanes[3].one."""
    return name.split("$", 1)[0]


def count_cells(modules, cells, top):
    """{source module: [instances, cells, flops]} with every submodule counted whole, and the top's own."""
    if top not in modules:
        raise ReportError(f"no module {top} in the netlist")
    totals = {}

    def walk(name, path):
        if name in path:
            raise ReportError(f"module {name} contains itself")
        own_cells = own_flops = 0
        whole_cells = whole_flops = 0
        for kind, _ in modules[name]:
            if kind in modules:
                sub_cells, sub_flops = walk(kind, path + [name])
                row = totals.setdefault(module_kind(kind), [0, 0, 0])
                row[0] += 1
                row[1] += sub_cells
                row[2] += sub_flops
                whole_cells += sub_cells
                whole_flops += sub_flops
            elif kind in cells:
                own_cells += 1
                own_flops += cells[kind]
            else:
                raise ReportError(f"{kind} in {name} is neither a module nor a library cell")
        return whole_cells + own_cells, whole_flops + own_flops

    # Nested modules are counted in their parent's row as well, so only
    # the top's direct children and its own cells add up to the total.
    cells_total, flops_total = walk(top, [])
    own_cells = sum(1 for kind, _ in modules[top] if kind not in modules)
    own_flops = sum(cells[kind] for kind, _ in modules[top] if kind not in modules)
    totals[f"{top} (own)"] = [1, own_cells, own_flops]
    totals["total"] = [1, cells_total, flops_total]
    return totals


# TIMING
def group_slacks(text, section):
    """{path group: slack} from the slack_only table that follows 'norvane SECTION' in the timing log."""
    match = re.search(rf'^norvane {section}\n(.*?)^norvane ', text, re.M | re.S)
    if not match:
        raise ReportError(f"no {section} table in the timing log")
    slacks = {}
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        row = re.fullmatch(r'(.+?)\s+(-?\d+(?:\.\d+)?)(?:\s+\((?:MET|VIOLATED)\))?', line)
        if not row:
            raise ReportError(f"cannot read the {section} row '{line}'")
        slacks[row.group(1)] = float(row.group(2))
    if not slacks:
        raise ReportError(f"the {section} table is empty")
    return slacks


def slack_text(slacks, group):
    return f"{slacks[group]:.1f}" if group in slacks else "-"


def worst(slacks):
    group = min(slacks, key=lambda name: (slacks[name], name))
    return group, slacks[group]


# FLOW
def flow_make(flow_home, work):
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def slow_libraries(make):
    text = subprocess.run(make + ["print-SLOW_LIB_FILES"], capture_output=True, text=True, check=True).stdout
    match = re.search(r'^SLOW_LIB_FILES: (.+)$', text, re.M)
    if not match or not match.group(1).split():
        raise ReportError("the flow gave no SLOW_LIB_FILES")
    return match.group(1).split()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    make = flow_make(args.flow_home, work)
    environment = dict(os.environ, TMPDIR="/tmp")

    started = time.time()
    with open(folder / "synth.log", "w") as log:
        if subprocess.run(make + [f"NUM_CORES={args.cores}", "synth"], stdout=log, stderr=subprocess.STDOUT,
                          env=environment).returncode != 0:
            print(f"flow-synth: synthesis stopped, see {folder / 'synth.log'}")
            return 1
    synth_wall = time.time() - started

    netlist = work / "results" / "asap7" / "norvane" / "base" / "1_2_yosys.v"
    try:
        libraries = slow_libraries(make)
        cells = {}
        for library in libraries:
            cells.update(read_liberty(library))
        counts = count_cells(netlist_modules(netlist.read_text()), cells, TOP)

        session = folder / "timing.tcl"
        session.write_text(SESSION.replace("@LIBRARIES@", " ".join(libraries))
                           .replace("@NETLIST@", str(netlist)).replace("@TOP@", TOP)
                           .replace("@SDC@", str(SDC)).replace("@PATHS@", str(folder / "paths.txt")))
        with open(folder / "timing.log", "w") as log:
            if subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(session)], stdout=log,
                              stderr=subprocess.STDOUT).returncode != 0:
                raise ReportError(f"timing stopped, see {folder / 'timing.log'}")
        text = (folder / "timing.log").read_text()
        setup = group_slacks(text, "setup")
        hold = group_slacks(text, "hold")
    except (ReportError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow-synth: {error}")
        return 1

    # CELLS
    print(f"{'module':<24} {'instances':>9} {'cells':>8} {'flops':>7}")
    for name, (instances, total_cells, flops) in counts.items():
        print(f"{name:<24} {instances:>9} {total_cells:>8} {flops:>7}")

    # SLACK
    # A group with no check of one kind (path delay has no hold) shows a dash.
    print(f"{'path group':<24} {'setup_ps':>9} {'hold_ps':>8}")
    for group in sorted(set(setup) | set(hold)):
        print(f"{group:<24} {slack_text(setup, group):>9} {slack_text(hold, group):>8}")

    setup_group, setup_slack = worst(setup)
    hold_group, hold_slack = worst(hold)
    print(f"cells = {counts['total'][1]}")
    print(f"flops = {counts['total'][2]}")
    print(f"worst_setup_group = {setup_group}")
    print(f"worst_hold_group = {hold_group}")
    print(f"worst_hold_slack_ps = {hold_slack:.1f}")
    print(f"worst_slack_ps = {setup_slack:.1f}")
    print(f"synth_wall_s = {synth_wall:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
