import ctypes
import importlib.util
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import ami_eye
from model.loop import LoopFilter
from model.report import CODE_DELAY_WORDS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ami"
LIMIT_PCT = 20



def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane_case = load_module("lane_case", CASES / "lane_case.py")
rtl_loop = load_module("rtl_loop", ROOT / "tests" / "rtl_loop.py")

# One command a line (l kp ki code, q, or w late early); prints code, phase and integral after each.
LOOP_COMMANDS = r"""
#include "norvane_rx.cpp"

#include <iostream>
#include <string>

int main() {
    LoopFilter loop;
    std::string kind;
    while (std::cin >> kind) {
        if (kind == "l") {
            int kp, ki, code;
            std::cin >> kp >> ki >> code;
            clamp_gains(kp, ki);
            loop.setup(kp, ki);
            loop.load(code);
        } else if (kind == "q") {
            loop.quarter_step();
        } else {
            int late, early;
            std::cin >> late >> early;
            loop.update(late, early);
        }
        std::cout << loop.code() << ' ' << loop.phase() << ' ' << loop.integral() << '\n';
    }
    return 0;
}
"""


def build(source, target):
    """Builds through the Makefile's own rule and flags, from a copy of ami/."""
    result = subprocess.run(["make", "-C", str(ROOT), "ami", f"AMI_SOURCE={source}", f"AMI_BUILD={target}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, target / "norvane_rx.so"


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    work = tmp_path_factory.mktemp("ami_fault")
    clean = work / "clean"
    slipped = work / "slipped"
    for copy in (clean, slipped):
        shutil.copytree(ROOT / "ami", copy / "ami")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "ami_sign.patch")],
                           cwd=slipped, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    return {name: build(copy / "ami", copy / "build") for name, copy in (("clean", clean), ("slipped", slipped))}


def test_builds_with_makefile_flags(libraries):
    log, library = libraries["clean"]
    command = next(line for line in log.splitlines() if line.startswith("g++"))
    for flag in ("-O2", "-fPIC", "-shared"):
        assert flag in command.split()
    assert "-march=native" not in command
    handle = ctypes.CDLL(str(library))
    for name in ("AMI_Init", "AMI_GetWave", "AMI_Close"):
        assert hasattr(handle, name)


def test_sign_slip_is_caught(tmp_path, libraries):
    folder = lane_case.write_case(tmp_path, rise_ps=3.0, fall_ps=3.0, code=16)
    figures = {name: ami_eye.measure(folder, library=library, periods=64)["ami_eye_err_pct"]
               for name, (_, library) in libraries.items()}
    assert figures["clean"] <= LIMIT_PCT
    assert figures["slipped"] > LIMIT_PCT


def test_loop_filter_matches_model(tmp_path):
    binary = tmp_path / "loop_trace"
    subprocess.run(["g++", "-O2", "-std=c++17", "-I", str(ROOT / "ami"), "-o", str(binary),
                    str(CASES / "loop_trace.cpp")], check=True)
    rng = random.Random(11)
    segments = [(4, 8, 0, 1500, 0.0), (6, 10, 63, 1000, -0.2), (8, 8, 12, 1000, 0.3), (4, 12, 50, 800, 0.05),
                (3, 14, 30, 600, 0.1)]
    for kp, ki, start, words, bias in segments:
        votes = []
        for _ in range(words):
            total = rng.randint(0, 16)
            late = sum(rng.random() < 0.5 - bias for _ in range(total))
            votes.append((late, total - late))
        # the integral saturates and the step clamps
        votes += [(0, 16)] * 34000 if bias >= 0 else [(16, 0)] * 34000
        text = f"{kp} {ki} {start}\n" + "".join(f"{late} {early}\n" for late, early in votes)
        result = subprocess.run([str(binary)], input=text, capture_output=True, text=True, check=True)
        codes = [int(line) for line in result.stdout.split()]
        model = LoopFilter(kp, ki, start)
        expected = [model.update(late, early) for late, early in votes]
        assert codes == expected, f"kp {kp} ki {ki} start {start}"


def test_loop_pipeline_matches_model(tmp_path):
    """The RTL loop test's stimulus, cycle for cycle: a gap is a word with no vote."""
    source = tmp_path / "loop_commands.cpp"
    source.write_text(LOOP_COMMANDS)
    binary = tmp_path / "loop_commands"
    subprocess.run(["g++", "-O2", "-std=c++17", "-Wall", "-Werror", "-I", str(ROOT / "ami"), "-o", str(binary),
                    str(source)], check=True)

    lines = []
    expected = []
    for kp, ki, start, stream in rtl_loop.segments(random.Random(7)):
        model = LoopFilter(kp, ki, start)
        lines.append(f"l {kp} {ki} {start}")
        expected.append((model.code, model.phase, model.integral))
        for kind, late, early in stream:
            rtl_loop.model_cycle(model, kind, late, early)
            lines.append("q" if kind == rtl_loop.QUARTER else
                         f"w {late} {early}" if kind == rtl_loop.WORD else "w 0 0")
            expected.append((model.code, model.phase, model.integral))

    result = subprocess.run([str(binary)], input="\n".join(lines) + "\n", capture_output=True, text=True, check=True)
    got = [tuple(int(value) for value in line.split()) for line in result.stdout.splitlines()]
    assert len(got) == len(expected) > 80000
    wrong = [index for index, (left, right) in enumerate(zip(got, expected)) if left != right]
    assert not wrong, f"{len(wrong)} commands differ, first {lines[wrong[0]]!r}: AMI {got[wrong[0]]}, model {expected[wrong[0]]}"


def test_latency_follows_the_link_model():
    # The AMI model counts from sampling, one word ahead of the deserialiser's launch, and
    # the link model's delay leaves out the filter's step word.
    listed = re.search(r"\(latency_words \(Usage In\) \(Type Integer\) \(Range (\d+) ",
                       (ROOT / "ami" / "norvane_rx.ami").read_text())
    built = re.search(r"int latency_words = (\d+);", (ROOT / "ami" / "norvane_rx.cpp").read_text())
    assert listed and built, "no latency_words default found"
    assert int(listed[1]) == int(built[1]) == CODE_DELAY_WORDS + 2
