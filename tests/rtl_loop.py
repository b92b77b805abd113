import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from model.loop import I_MAX, I_MIN, LoopFilter

SATURATE_WORDS = 34000


def random_votes(rng, words, bias):
    for _ in range(words):
        total = rng.randint(0, 16)
        late = sum(rng.random() < 0.5 - bias for _ in range(total))
        yield late, total - late


def segments(rng):
    # (kp, ki, start code, votes)
    yield 4, 8, 0, random_votes(rng, 1500, 0.0)
    yield 4, 8, 37, random_votes(rng, 1500, 0.15)
    yield 6, 10, 63, random_votes(rng, 1000, -0.2)
    yield 8, 8, 12, random_votes(rng, 1000, 0.3)
    yield 4, 12, 50, random_votes(rng, 1000, -0.05)
    # the unclamped step reaches exactly 65535 and -65535 one code short of each limit
    yield 4, 12, 20, ((0, 15) for _ in range(274))
    yield 4, 12, 20, ((15, 0) for _ in range(274))
    # the integral saturates at both ends, the step clamps and the code wraps
    yield 4, 8, 5, ((0, 16) for _ in range(SATURATE_WORDS))
    yield 4, 8, 60, ((16, 0) for _ in range(SATURATE_WORDS))


@cocotb.test()
async def loop_matches_model(dut):
    rng = random.Random(7)
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    dut.reset_n.value = 0
    dut.load.value = 0
    dut.update.value = 0
    dut.quarter_step.value = 0
    dut.late.value = 0
    dut.early.value = 0
    dut.start_code.value = 0
    dut.kp.value = 4
    dut.ki.value = 8
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1

    words = 0
    mismatches = []
    integrals = set()
    for kp, ki, start, votes in segments(rng):
        model = LoopFilter(kp, ki, start)
        dut.kp.value = kp
        dut.ki.value = ki
        dut.start_code.value = start
        dut.load.value = 1
        await FallingEdge(dut.clk)
        dut.load.value = 0
        dut.update.value = 1
        for late, early in votes:
            dut.late.value = late
            dut.early.value = early
            await FallingEdge(dut.clk)
            expected = (model.update(late, early), model.phase, model.integral)
            actual = (int(dut.code.value), int(dut.phase.value), dut.integral.value.to_signed())
            words += 1
            integrals.add(model.integral)
            if actual != expected and len(mismatches) < 10:
                mismatches.append((words, kp, ki, late, early, expected, actual))
        dut.update.value = 0
    dut._log.info("compared %d words", words)
    assert I_MAX in integrals and I_MIN in integrals, "the integral never saturated"
    assert not mismatches, f"code, phase or integral differs (word, kp, ki, late, early, model, rtl): {mismatches}"
