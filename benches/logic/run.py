#!/usr/bin/env python3
import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(ROOT)]

from cocotb_tools.runner import get_runner  # noqa: E402

from figures import flag_count, lag_changes, lag_range, lags, lanes_above_zero, lanes_of, total, worst  # noqa: E402

RUNS = ["sixteen_lanes", "vref_low", "mirror", "mirror_slow", "mirror_rc48", "idle_and_marker", "long_idle",
        "drift", "word_offsets", "fifo_walk"]
WALK_RUN = "fifo_walk"

# figure name, run, lane key, summary
FIGURES = [
    ("idle_shifted_words", "long_idle", "idle_shifted", total),
    ("idle_shifted_lanes", "long_idle", "idle_shifted", lanes_above_zero),
    ("idle_quarter_turns", "long_idle", "idle_turns", total),
    ("idle_prbs_errors", "long_idle", "idle_errors", total),
    ("mirror_quarter_turns_typical", "mirror", "quarter_turns", total),
    ("mirror_quarter_turns_slow", "mirror_slow", "quarter_turns", total),
    ("mirror_lock_cycles_slow", "mirror_slow", "lock_words", worst),
    ("mirror_quarter_turns_rc48", "mirror_rc48", "quarter_turns", total),
    ("mirror_lock_cycles_rc48", "mirror_rc48", "lock_words", worst),
]


def simulate(folder, tests, params, slow_params, rc48_params):
    runner = get_runner("icarus")
    build = folder / "sim"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "logic_tb.sv"]
    runner.build(sources=sources, hdl_toplevel="logic_tb", build_dir=build, always=True,
                 build_args=["-g2012"])
    os.environ["LOGIC_RESULTS"] = str(folder)
    os.environ["LOGIC_PARAMS"] = str(params)
    os.environ["LOGIC_SLOW_PARAMS"] = str(slow_params)
    os.environ["LOGIC_RC48_PARAMS"] = str(rc48_params)
    return runner.test(test_module="logic_cases", hdl_toplevel="logic_tb", build_dir=build, test_dir=folder,
                       testcase=tests)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", nargs="*", default=RUNS)
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "typical.json"))
    parser.add_argument("--slow-params", default=str(ROOT / "model" / "params" / "slow.json"))
    parser.add_argument("--rc48-params", default=str(ROOT / "model" / "params" / "rc48.json"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for run in args.runs:
        (folder / f"{run}.json").unlink(missing_ok=True)

    started = time.time()
    os.chdir(ROOT)
    simulate(folder, args.runs, Path(args.params).resolve(), Path(args.slow_params).resolve(),
             Path(args.rc48_params).resolve())

    failures = 0
    flagged = 0
    lock = []
    unlocked = 0
    results = {}
    for run in args.runs:
        path = folder / f"{run}.json"
        if not path.exists():
            print(f"logic: run {run} left no results")
            return 1
        result = json.loads(path.read_text())
        results[run] = result
        for lane, outcome in sorted(result["lanes"].items(), key=lambda item: int(item[0])):
            problems = outcome.get("problems", ["no outcome"])
            status = outcome.get("status") or {}
            if outcome.get("case") == "bad_trim" and not problems:
                flagged += 1
            if outcome.get("case") in ("main", "mirror"):
                if outcome.get("lock_words") is None:
                    unlocked += 1
                else:
                    lock.append(outcome["lock_words"])
            failures += bool(problems)
            if run == WALK_RUN:
                print(f"{run} lane {lane}: walked {outcome.get('walk')} {outcome.get('walk_ps')} ps to "
                      f"{outcome.get('raised')}, STATUS flags {outcome.get('fifo_flags')} then "
                      f"{outcome.get('flags_after_clear')} after a write; {'; '.join(problems) or 'ok'}")
                continue
            lag = sorted({value for pair in lags(outcome) for value in pair if value is not None})
            print(f"{run} lane {lane} {outcome.get('case')}: start {outcome.get('start_code')} "
                  f"lock {outcome.get('lock_words')} lag {lag} {status} {'; '.join(problems) or 'ok'}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"failures = {failures}")
    # A lane that never locked has no lock figure, so the worst lane is unknown.
    if lock and not unlocked:
        print(f"lock_cycles = {max(lock)}")
    elif unlocked:
        print(f"logic: {unlocked} lanes never locked, so no lock_cycles")
    else:
        print("logic: no main or mirror lane was run, so no lock_cycles")
    print(f"cal_fail_flagged = {flagged}")
    for name, run, key, summary in FIGURES:
        if run not in results:
            continue
        figure = summary(lanes_of(results[run]), key)
        if figure is None:
            print(f"logic: a lane of {run} has no {key}, so no {name}")
        else:
            print(f"{name} = {figure}")
    fifo_figures(results)
    return 0


def fifo_figures(results):
    """Lags and FIFO flags over every run but the walk, and the walk's flags."""
    others = [lane for run, result in results.items() if run != WALK_RUN for lane in lanes_of(result)]
    if others:
        changes, span, flags = lag_changes(others), lag_range(others), flag_count(others)
        if changes is None:
            print("logic: a checked lane has no lag at its end, so no lag_changes")
        else:
            print(f"lag_changes = {changes}")
        if span is None:
            print("logic: no lane's delivery was checked, so no lag range")
        else:
            print(f"lag_words_min = {span[0]}")
            print(f"lag_words_max = {span[1]}")
        if flags is None:
            print("logic: a lane has no FIFO flags read, so no fifo_flags_other")
        else:
            print(f"fifo_flags_other = {flags}")
    if WALK_RUN in results:
        walked = lanes_of(results[WALK_RUN])
        print(f"fifo_walk_flag = {sum(outcome.get('walk_ps') is not None for outcome in walked)}")
        for outcome in walked:
            if outcome.get("walk_ps") is not None:
                print(f"fifo_walk_{outcome['walk']}_ps = {outcome['walk_ps']}")


if __name__ == "__main__":
    sys.exit(main())
