import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    for name in ("active", "valid", "voted", "error_checked", "word_error", "code"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    await FallingEdge(dut.clk)


async def window(dut, errors, votes, offsets, active=1, code=20):
    """One 64-word window from a fresh start (errors and votes: words that carry them, offsets:
    code offset each word), then 24 words more. Returns the words with quarter_step asserted."""
    dut.active.value = 0
    dut.code.value = code
    await FallingEdge(dut.clk)
    dut.active.value = active
    dut.valid.value = 1
    dut.error_checked.value = 1
    steps = []
    for word in range(64 + 24):
        inside = word < 64
        dut.word_error.value = int(inside and word in errors)
        dut.voted.value = int(word in votes) if inside else 1
        if inside:
            dut.code.value = (code + offsets[word]) % 64
        await FallingEdge(dut.clk)
        # quarter_step now shows what the next word will do
        if int(dut.quarter_step.value):
            steps.append(word + 1)
            code = (int(dut.code.value) + 1) % 64
            dut.code.value = code
    dut.valid.value = 0
    return steps


ALL = set(range(64))
STILL = [0] * 64


@cocotb.test()
async def turns(dut):
    await start(dut)

    # errors in more than 32 words with the code still: sixteen steps on consecutive words
    steps = await window(dut, ALL, ALL, STILL)
    assert steps == list(range(64, 80)), steps
    assert int(dut.quarter_turns.value) == 1

    assert await window(dut, set(range(33)), ALL, STILL), "33 error words"
    assert not await window(dut, set(range(32)), ALL, STILL), "32 error words"
    assert await window(dut, set(range(31, 64)), ALL, STILL), "33 error words, the last word among them"
    assert not await window(dut, set(range(32, 64)), ALL, STILL), "32 error words, the last word among them"

    wander = [(word // 8) % 3 for word in range(64)]          # 0, 1, 2 codes away
    assert await window(dut, ALL, ALL, wander), "two codes away"
    wander = [(word // 8) % 4 for word in range(64)]          # reaches 3 codes
    assert not await window(dut, ALL, ALL, wander), "three codes away"
    wander = [-((word // 8) % 4) for word in range(64)]
    assert not await window(dut, ALL, ALL, wander), "three codes below, across the wrap"

    # no vote at all in the window, with or without errors
    assert await window(dut, set(), set(), STILL, code=1), "silent detector"
    assert not await window(dut, set(), {63}, STILL), "one vote"

    # outside ACQUIRE nothing turns
    assert not await window(dut, ALL, set(), STILL, active=0)
