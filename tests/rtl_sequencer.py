import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

RESET, TRIM, FAIL = 0, 1, 6
FAIL_RESET = 1
RESET_WORDS = 16
RESET_TIMEOUT = 64


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    for name in ("enable", "valid", "trim_override", "trim_done", "trim_flags", "error_checked",
                 "word_error", "aligned"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1


async def idle(dut, words):
    dut.enable.value = 0
    dut.valid.value = 0
    for _ in range(words):
        await FallingEdge(dut.clk)
    assert int(dut.state.value) == RESET


async def leave_reset(dut, valid_every=0, limit=4 * RESET_TIMEOUT):
    """Enables the lane (valid words: one in valid_every, none at 0) and returns the words
    until it leaves RESET, with the state and fail code it went to."""
    dut.enable.value = 1
    for word in range(1, limit + 1):
        dut.valid.value = int(valid_every > 0 and word % valid_every == 0)
        await FallingEdge(dut.clk)
        state = int(dut.state.value)
        if state != RESET:
            return word, state, int(dut.fail_code.value)
    return None, RESET, int(dut.fail_code.value)


@cocotb.test()
async def timeout_from_release(dut):
    await start(dut)
    assert await leave_reset(dut) == (RESET_TIMEOUT + 1, FAIL, FAIL_RESET)


@cocotb.test()
async def timeout_after_late_enable(dut):
    await start(dut)
    await idle(dut, 3 * RESET_TIMEOUT)
    assert await leave_reset(dut) == (RESET_TIMEOUT + 1, FAIL, FAIL_RESET)


@cocotb.test()
async def timeout_after_disable(dut):
    await start(dut)
    assert await leave_reset(dut) == (RESET_TIMEOUT + 1, FAIL, FAIL_RESET)
    await idle(dut, 1)
    assert int(dut.fail_code.value) == 0
    await idle(dut, 200)
    assert await leave_reset(dut) == (RESET_TIMEOUT + 1, FAIL, FAIL_RESET)

    # a disable shorter than the time-out restarts it too
    await idle(dut, 10)
    assert await leave_reset(dut) == (RESET_TIMEOUT + 1, FAIL, FAIL_RESET)


@cocotb.test()
async def valid_words_after_late_enable(dut):
    await start(dut)
    await idle(dut, 3 * RESET_TIMEOUT)
    assert await leave_reset(dut, valid_every=1) == (RESET_WORDS + 1, TRIM, 0)

    # sixteen valid words at one in three arrive by word 48, at one in five only 12 by word 64
    await idle(dut, 100)
    assert await leave_reset(dut, valid_every=3) == (3 * RESET_WORDS + 1, TRIM, 0)
    await idle(dut, 100)
    assert await leave_reset(dut, valid_every=5) == (RESET_TIMEOUT + 1, FAIL, FAIL_RESET)


@cocotb.test()
async def valid_words_before_enable(dut):
    """Words that arrive while the lane is disabled do not count towards the sixteen."""
    await start(dut)
    dut.enable.value = 0
    dut.valid.value = 1
    for _ in range(3 * RESET_WORDS):
        await FallingEdge(dut.clk)
    assert int(dut.state.value) == RESET
    assert await leave_reset(dut, valid_every=1) == (RESET_WORDS + 1, TRIM, 0)

