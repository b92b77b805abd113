#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(ROOT)]

from cocotb_tools.runner import get_runner  # noqa: E402

from model.params import load  # noqa: E402


def main():
    if len(sys.argv) != 2:
        print("usage: train.py FOLDER")
        return 2
    folder = Path(sys.argv[1]).resolve()
    params = folder / "params.json"
    try:
        load(params)
    except Exception as problem:  # a missing or garbled parameter file ends the run here
        print(f"train: {params}: {problem}")
        return 1
    trained = folder / "trained.json"
    trained.unlink(missing_ok=True)

    os.chdir(ROOT)
    os.environ["LOGIC_RESULTS"] = str(folder)
    os.environ["LOGIC_PARAMS"] = str(params)
    runner = get_runner("icarus")
    build = folder / "train_sim"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "logic_tb.sv"]
    runner.build(sources=sources, hdl_toplevel="logic_tb", build_dir=build, always=True, build_args=["-g2012"])
    runner.test(test_module="logic_cases", hdl_toplevel="logic_tb", build_dir=build, test_dir=build,
                testcase="train")

    if not trained.exists():
        print("train: the simulation left no trained.json")
        return 1
    result = json.loads(trained.read_text())
    print(f"train: {result['state']} at code {result['code']} with trims {result['trims']} "
          f"after {result['words']} words, from code {result['start_code']}")
    return 0 if result["state"] == "READY" and not result["problems"] else 1


if __name__ == "__main__":
    sys.exit(main())
