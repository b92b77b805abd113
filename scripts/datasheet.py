"""Specification and flow tables of the datasheet from one sign-off run folder."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

# KIND OF EACH FIGURE
BENCH_KINDS = {
    "lane": "schematic",
    "interp": "schematic",
    "slicer": "schematic",
    "rxdig": "schematic",
    "spacing": "schematic",
    "serial": "schematic",
    "model": "model",
    "logic": "RTL",
    "reset": "RTL",
    "flow": "flow",
}
FIGURE_KINDS = {
    "lane.model_eye_err_pct": "model against schematic",
    "lane.ibis_eye_err_pct": "IBIS against schematic",
    "lane.ami_eye_err_pct": "AMI against schematic",
}

# FLOW FIGURES
# Rows of the specification come from values.csv. The others are printed by
# the flow bench only, so they are read from its log.
FLOW_ROWS = [
    ("flow.setup_slack_slow_ps", "worst setup slack, slow corner"),
    ("flow.hold_slack_slow_ps", "worst hold slack, slow corner"),
    ("flow.setup_slack_fast_ps", "worst setup slack, fast corner"),
    ("flow.hold_slack_fast_ps", "worst hold slack, fast corner"),
    ("flow.route_violations", "detailed-route violations"),
    ("flow.derate_pct", "timing derate"),
]
FLOW_LOGGED = [
    ("die_area_um2", "die area of the top", "um2"),
    ("lane_die_area_um2", "die area of one hardened lane", "um2"),
    ("cell_area_um2", "standard-cell area, sixteen lanes and the top", "um2"),
    ("cells", "standard cells, sixteen lanes and the top", "cells"),
    ("lane_cells", "standard cells in one lane", "cells"),
    ("top_cells", "standard cells in the top", "cells"),
    ("top_nets", "signal nets in the top", "nets"),
    ("top_hold_buffers", "hold buffers in the top", "cells"),
    ("power_slow_mw", "total power, slow corner (vectorless)", "mW"),
    ("power_fast_mw", "total power, fast corner (vectorless)", "mW"),
    ("flow_wall_s", "flow run time, lane and top", "s"),
    ("flow_cpu_s", "flow CPU time, lane and top", "s"),
]

SPEC_BEGIN = "<!-- specification: made by scripts/datasheet.py (make datasheet), do not edit -->"
SPEC_END = "<!-- end of specification -->"
FLOW_BEGIN = "<!-- flow: made by scripts/datasheet.py (make datasheet), do not edit -->"
FLOW_END = "<!-- end of flow -->"

HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")
LOG_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_config(path):
    """Corners, benches and [[spec]] rows of a configuration and the files it includes."""
    path = Path(path)
    root = path.parent.parent if path.parent.name == "signoff" else path.parent
    corners, benches, rows = [], {}, []
    name = path.stem

    def visit(file):
        try:
            data = tomllib.loads(Path(file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{file}: {error}")
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            visit(root / included)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        rows.extend(data.get("spec", []))
        return data

    top = visit(path)
    name = top.get("name", name)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] row lacks a name or a BENCH.NAME figure: {row}")
    return {"name": name, "corners": corners, "benches": benches, "rows": rows}


def kind_of(figure):
    if figure in FIGURE_KINDS:
        return FIGURE_KINDS[figure]
    bench = figure.split(".")[0]
    if bench not in BENCH_KINDS:
        raise DatasheetError(f"no kind (schematic, model, RTL or flow) is known for bench '{bench}'")
    return BENCH_KINDS[bench]


def corners_of(config, row):
    return list(row.get("corners") or config["corners"])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def read_pending(path):
    """{key: reason} of the pending list; keys may hold * as signoff allows."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config_name, row_name):
    """The reason under NAME:spec:ROW, or under the project's own key row_ROW."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return pending.get(f"row_{row_name}")


# RUN FOLDER

def read_values(path, config):
    """{(row, corner): (value, condition)} from a values.csv; anything it cannot read is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    units = {row["name"]: row.get("unit", "") for row in config["rows"]}
    values = {}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}:{number_}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = line
        if name not in units:
            raise DatasheetError(f"{path}:{number_}: no [[spec]] row '{name}' in the configuration")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{number_}: '{name}' is in '{unit}', the configuration says '{units[name]}'")
        corner, _, condition = where.partition(" ")
        if corner not in config["corners"]:
            raise DatasheetError(f"{path}:{number_}: '{where}' names no corner of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: '{name}' is not a number: {text!r}")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number_}: '{name}' is {text}")
        if (name, corner) in values:
            raise DatasheetError(f"{path}:{number_}: '{name}' at {corner} is given twice")
        values[(name, corner)] = (value, condition)
    return values


def read_statuses(path, config):
    """{row: signoff's status} from the table.md beside values.csv, keyed through each row's about."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    by_text = {(row.get("about") or row["name"]).replace("|", r"\|"): row["name"] for row in config["rows"]}
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a line without eight columns: {line!r}")
        if cells[0] not in by_text:
            raise DatasheetError(f"{path}: a row the configuration does not hold: {cells[0]!r}")
        if not STATUS.match(cells[7]):
            raise DatasheetError(f"{path}: status {cells[7]!r} is not one signoff writes")
        statuses[by_text[cells[0]]] = cells[7]
    return statuses


def read_log(path):
    """Every `name = number` line of a bench log, or {} when the bench has no log."""
    path = Path(path)
    if not path.is_file():
        return {}
    figures = {}
    for line in path.read_text().splitlines():
        match = LOG_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: '{name}' is not a number: {text}")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: '{name}' is {text}")
        figures[name] = value
    return figures


# TABLES

def number(value):
    if value == int(value) and abs(value) < 1e6 or 1e3 <= abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}"


def judge(config, values, statuses, pending):
    """Per row: the cells to print, its status and the reason when it is not met."""
    judged = []
    for row in config["rows"]:
        name = row["name"]
        corners = corners_of(config, row)
        found = {corner: values.get((name, corner)) for corner in corners}
        missing = [corner for corner, value in found.items() if value is None]
        status = statuses.get(name)
        if status is None:
            raise DatasheetError(f"row '{name}' is not in the run's table.md")
        stretch = " (stretch)" if row.get("stretch") else ""
        if len(missing) == len(corners):
            word = "not run"
        elif missing:
            word = f"not run at {', '.join(missing)}"
        elif status.startswith("not measured"):
            raise DatasheetError(f"row '{name}' has values, but the run's table.md says it was not measured")
        else:
            word = status.split(" on the")[0].split(" (")[0]
        is_open = word not in ("met", "measured")
        reason = None
        if is_open:
            reason = pending_reason(pending, config["name"], name)
            if reason is None:
                reason = "not on signoff/pending" if not stretch else "stretch row, gates nothing; not on signoff/pending"
        judged.append({"row": row, "found": found, "status": word + stretch, "reason": reason, "open": is_open,
                       "explained": not is_open or bool(stretch) or "not on signoff/pending" not in reason})
    return judged


def value_cell(found, corner):
    if corner not in found:
        return ""
    if found[corner] is None:
        return "not run"
    return number(found[corner][0])


def label(row):
    text = row.get("about") or row["name"]
    condition = ", ".join(f"{key} = {value}" for key, value in row.get("at", {}).items())
    return f"`{row['name']}` {text}" + (f", at {condition}" if condition else "")


def spec_table(config, judged, run_name):
    once = {name for name, bench in config["benches"].items() if bench.get("no_corners")} | {"flow"}
    corners = config["corners"]
    lines = [
        f"Run: {run_name}.",
        "",
        "| row | bench | kind | limit | unit | " + " | ".join(corners) + " | status |",
        "|---" * (6 + len(corners)) + "|",
    ]
    single = []
    for entry in judged:
        row = entry["row"]
        bench = row["figure"].split(".")[0]
        if bench in once:
            single.append(entry)
            continue
        cells = [value_cell(entry["found"], corner) for corner in corners]
        lines.append(f"| {label(row)} | {bench} | {kind_of(row['figure'])} | {limit_text(row)} | "
                     f"{row.get('unit', '')} | " + " | ".join(cells) + f" | {entry['status']} |")
    if single:
        lines += ["", "Rows of benches that run once, with no corner:", "",
                  "| row | bench | kind | limit | unit | value | status |", "|---" * 7 + "|"]
        for entry in single:
            row = entry["row"]
            cells = [value_cell(entry["found"], corner) for corner in corners_of(config, row)]
            lines.append(f"| {label(row)} | {row['figure'].split('.')[0]} | {kind_of(row['figure'])} | "
                         f"{limit_text(row)} | {row.get('unit', '')} | {', '.join(cells)} | {entry['status']} |")
    open_rows = [entry for entry in judged if entry["open"]]
    if open_rows:
        lines += ["", "Rows not met or not run, with the reason on the pending list:", ""]
        lines += [f"- `{entry['row']['name']}`, {entry['status']}: {entry['reason']}" for entry in open_rows]
    return "\n".join(lines) + "\n"


def flow_table(config, values, judged, log, run_name):
    rows = {row["figure"]: row for row in config["rows"]}
    states = {entry["row"]["name"]: entry for entry in judged}
    lines = [f"Run: {run_name}.", "", "| figure | value | unit | limit | status |", "|---|---|---|---|---|"]
    for figure, text in FLOW_ROWS:
        row = rows.get(figure)
        if row is None:
            lines.append(f"| {text} | not run |  |  | no row in the configuration |")
            continue
        found = [values.get((row["name"], corner)) for corner in corners_of(config, row)]
        value = ", ".join("not run" if one is None else number(one[0]) for one in found)
        lines.append(f"| {text} | {value} | {row.get('unit', '')} | {limit_text(row)} | "
                     f"{states[row['name']]['status']} |")
    for name, text, unit in FLOW_LOGGED:
        value = log.get(name)
        lines.append(f"| {text} | {'not run' if value is None else number(value)} | {unit} |  | "
                     f"{'printed by the flow bench' if value is not None else 'not in the flow bench log'} |")
    return "\n".join(lines) + "\n"


def insert(path, begin, end, text):
    """Put text between the markers of the document, which must hold them once and in order."""
    document = Path(path).read_text()
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise DatasheetError(f"{path}: the markers {begin!r} and {end!r} are missing or out of order")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    Path(path).write_text(head + begin + "\n" + text + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder holding spec/values.csv and spec/table.md")
    parser.add_argument("--run-name", required=True, help="what made the run, written above each table")
    parser.add_argument("--config", default="signoff/lane.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--document", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    spec = Path(args.run) / "spec"
    config = read_config(args.config)
    values = read_values(spec / "values.csv", config)
    statuses = read_statuses(spec / "table.md", config)
    pending = read_pending(args.pending)
    judged = judge(config, values, statuses, pending)
    log = read_log(spec / "flow" / "tt" / "command.log")

    specification = spec_table(config, judged, args.run_name)
    flow = flow_table(config, values, judged, log, args.run_name)
    insert(args.document, SPEC_BEGIN, SPEC_END, specification)
    insert(args.document, FLOW_BEGIN, FLOW_END, flow)
    print(specification + "\n" + flow)
    unexplained = [entry["row"]["name"] for entry in judged if not entry["explained"]]
    if unexplained:
        print(f"datasheet: not met and not on signoff/pending: {', '.join(unexplained)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(2)
