#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "reset_tb.vvp"

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
         str(ROOT / "benches" / "reset" / "reset_tb.sv"), *sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stdout.write(compile_run.stdout + compile_run.stderr)
        print("reset: iverilog failed")
        return 1

    simulation = subprocess.run(["vvp", "-n", str(image), *sys.argv[1:]], capture_output=True, text=True)
    sys.stdout.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        print("reset: vvp failed")
        return 1

    lines = [line for line in simulation.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    if len(lines) != 1:
        print("reset: no unknown_outputs line")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
