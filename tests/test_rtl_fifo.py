import os
import sys
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
# The runner passes sys.path on to the simulator's Python.
sys.path[:0] = [str(ROOT / "tests"), str(ROOT)]

WORD_PS = 1000

# As the lane uses them: the receive FIFO is written every second edge of a
# 2 GHz clock and read every core edge, the transmit FIFO written every core
# edge and read every second edge of a 2 GHz clock.
MODES = {
    "receive": {"READ_EDGES": 1, "write_ps": 500, "write_every": 2, "read_ps": 1000},
    "transmit": {"READ_EDGES": 2, "write_ps": 1000, "write_every": 1, "read_ps": 500},
}

# Write to read, for the entry read at a slot: the window in which the first
# read is placed, the shortest wait the synchroniser allows and the longest
# before the writer comes round again.
PLACEMENT_PS = {"receive": (2500, 3500), "transmit": (2000, 2500)}
ANNOUNCED_PS = {"receive": 2000, "transmit": 1000}
LAPPED_PS = 4000


class Writer:
    """The write clock, with its rising edges walked walk_ps later each edge."""

    def __init__(self, dut, mode, first_rise_ps):
        self.dut = dut
        self.period = MODES[mode]["write_ps"]
        self.every = MODES[mode]["write_every"]
        self.next_rise = first_rise_ps
        self.walk_ps = 0
        self.edges = 0
        self.times = []          # write time of each word, by its index

    async def run(self):
        dut = self.dut
        dut.write_clk.value = 0
        dut.write_enable.value = 0
        dut.write_data.value = 0
        while True:
            await Timer(self.next_rise - get_sim_time("ps"), unit="ps")
            dut.write_clk.value = 1
            if int(dut.write_enable.value) and int(dut.write_reset_n.value):
                self.times.append(get_sim_time("ps"))
            await Timer(self.period // 2, unit="ps")
            dut.write_clk.value = 0
            self.edges += 1
            dut.write_enable.value = int(self.edges % self.every == 0)
            dut.write_data.value = len(self.times)
            self.next_rise += self.period + self.walk_ps


def read_clock(dut, mode):
    Clock(dut.read_clk, MODES[mode]["read_ps"], unit="ps").start()


async def monitor(dut, events):
    while True:
        await RisingEdge(dut.read_clk)
        await ReadOnly()
        if int(dut.read_slot.value):
            word = dut.read_data.value
            events.append({"time": get_sim_time("ps"), "valid": int(dut.read_valid.value),
                           "data": int(word) if int(dut.read_valid.value) else None,
                           "word": int(word) if word.is_resolvable else None,
                           "overflow": int(dut.overflow.value), "underflow": int(dut.underflow.value)})


async def start(dut, mode, phase_ps, events):
    """Resets both sides, starts the writer phase_ps after a read edge and releases the resets."""
    dut.write_reset_n.value = 0
    dut.read_reset_n.value = 0
    await RisingEdge(dut.read_clk)
    writer = Writer(dut, mode, get_sim_time("ps") + 5 * WORD_PS + phase_ps)
    task = cocotb.start_soon(writer.run())
    await Timer(3 * WORD_PS + 250, unit="ps")
    dut.write_reset_n.value = 1
    dut.read_reset_n.value = 1
    events.clear()
    return writer, task


def delays(writer, events):
    """Write to read of every word read, after checking that they come in order."""
    read = [event for event in events if event["valid"]]
    indices = [event["data"] for event in read]
    assert indices == list(range(indices[0], indices[0] + len(indices))), indices
    return [event["time"] - writer.times[event["data"]] for event in read]


@cocotb.test()
async def placement(dut):
    mode = os.environ["FIFO_MODE"]
    read_clock(dut, mode)
    events = []
    cocotb.start_soon(monitor(dut, events))
    low, high = PLACEMENT_PS[mode]
    for phase in range(13, WORD_PS, 41):
        writer, task = await start(dut, mode, phase, events)
        await Timer(30 * WORD_PS, unit="ps")
        task.cancel()
        found = delays(writer, events)
        assert events[0]["data"] == 0, f"phase {phase}: the first word read is {events[0]['data']}"
        assert len(set(found)) == 1, f"phase {phase}: {found}"
        assert low < found[0] <= high, f"phase {phase}: read {found[0]} ps after its write"
        assert not any(event["overflow"] or event["underflow"] for event in events), f"phase {phase}"


async def walk_to_flag(dut, mode, phase, walk_ps, flag):
    """Walks the writer walk_ps an edge until the first flag, which must be flag, and checks where it
    is raised and that the words carry on in order after it."""
    events = []
    watch = cocotb.start_soon(monitor(dut, events))
    writer, task = await start(dut, mode, phase, events)
    await Timer(10 * WORD_PS, unit="ps")
    writer.walk_ps = walk_ps
    step = abs(walk_ps) * MODES[mode]["write_every"]        # per word
    for _ in range(3 * WORD_PS // step):
        await Timer(WORD_PS, unit="ps")
        if any(event["overflow"] or event["underflow"] for event in events):
            break
    writer.walk_ps = 0
    await Timer(12 * WORD_PS, unit="ps")
    task.cancel()
    watch.cancel()

    flagged = [n for n, event in enumerate(events) if event["overflow"] or event["underflow"]]
    assert flagged, f"phase {phase}: no flag after a walk of {3 * WORD_PS} ps"
    at = flagged[0]
    event = events[at]
    assert event[flag] and not event["overflow" if flag == "underflow" else "underflow"], event
    assert flagged == [at], f"phase {phase}: flags at slots {flagged}"

    # the entry due at each slot up to the flag, and its age then
    due = [events[0]["data"] + n for n in range(at + 1)]
    age = [events[n]["time"] - writer.times[due[n]] for n in range(at + 1)]
    if flag == "overflow":
        # While the writer walks earlier, the reader sees an entry written again up to two slots late.
        lapped = [n for n in range(at + 1) if writer.times[due[n] + 4] < events[n]["time"]]
        assert lapped and 0 <= at - lapped[0] <= 2, (phase, lapped[:3], at)
        assert [events[n]["data"] for n in range(lapped[0])] == due[:lapped[0]]
        assert event["valid"] and event["data"] == due[at] + 1, event
        assert LAPPED_PS - 4 * step < age[at] <= LAPPED_PS + 2 * step, (phase, age[-4:])
    else:
        assert [events[n]["data"] for n in range(at)] == due[:at]
        assert min(age[:at]) > ANNOUNCED_PS[mode] >= age[at] > ANNOUNCED_PS[mode] - 2 * step, (phase, age[-4:])
        assert not event["valid"], event
        # the transmit side sends the word read last again
        assert event["word"] == events[at - 1]["data"], (event, events[at - 1])
        assert events[at + 1]["data"] == due[at], events[at + 1]
    settled = delays(writer, events[at + 1:])[-8:]
    assert len(settled) == 8 and len(set(settled)) == 1, settled


@cocotb.test()
async def walk_later(dut):
    mode = os.environ["FIFO_MODE"]
    read_clock(dut, mode)
    for phase in (13, 341, 667, 993):
        await walk_to_flag(dut, mode, phase, 1, "underflow")


@cocotb.test()
async def walk_earlier(dut):
    mode = os.environ["FIFO_MODE"]
    read_clock(dut, mode)
    for phase in (13, 341, 667, 993):
        await walk_to_flag(dut, mode, phase, -1, "overflow")


async def walk_rounds(dut, mode, walks):
    """From one reset, for each (walk_ps, flag) of walks: walks the writer walk_ps an edge until a flag, which must
    be flag, holds it still and checks the words after it. The read pointer and the positions it is compared
    against thereby step on past several flags of both kinds."""
    events = []
    watch = cocotb.start_soon(monitor(dut, events))
    writer, task = await start(dut, mode, 500, events)
    await Timer(10 * WORD_PS, unit="ps")
    for round, (walk_ps, flag) in enumerate(walks):
        step = abs(walk_ps) * MODES[mode]["write_every"]        # per word
        # where the words settle, one word inside the flag's limit, after up to two words of walk past the
        # flag before the loop below sees it
        if flag == "underflow":
            expected = (ANNOUNCED_PS[mode] + WORD_PS - 4 * step, ANNOUNCED_PS[mode] + WORD_PS)
        else:
            expected = (LAPPED_PS - WORD_PS - 4 * step, LAPPED_PS - WORD_PS + 4 * step)
        first = len(events)
        writer.walk_ps = walk_ps
        for _ in range(3 * WORD_PS // step):
            await Timer(WORD_PS, unit="ps")
            if any(event["overflow"] or event["underflow"] for event in events[first:]):
                break
        writer.walk_ps = 0
        await Timer(12 * WORD_PS, unit="ps")
        flagged = [n for n in range(first, len(events)) if events[n]["overflow"] or events[n]["underflow"]]
        assert len(flagged) == 1, f"round {round}: flags at slots {flagged}"
        event = events[flagged[0]]
        assert event[flag] and not event["overflow" if flag == "underflow" else "underflow"], (round, event)
        if flag == "underflow":
            assert event["word"] == events[flagged[0] - 1]["data"], (round, event, events[flagged[0] - 1])
        settled = delays(writer, events[flagged[0] + 1:])[-8:]
        assert len(settled) == 8 and len(set(settled)) == 1, (round, settled)
        assert expected[0] < settled[0] <= expected[1], (round, settled[0], expected)
    task.cancel()
    watch.cancel()


@cocotb.test()
async def walk_on(dut):
    mode = os.environ["FIFO_MODE"]
    read_clock(dut, mode)
    await walk_rounds(dut, mode, [(-4, "overflow")] * 3 + [(4, "underflow")] * 3 + [(-4, "overflow")])


@pytest.mark.parametrize("mode", sorted(MODES))
def test_rtl_fifo(mode):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = ROOT / "build" / "cocotb" / f"fifo_{mode}"
    runner.build(sources=[ROOT / "rtl" / "gray_fifo.sv"], hdl_toplevel="gray_fifo", build_dir=build,
                 always=True, build_args=["-g2012"],
                 parameters={"WIDTH": 16, "READ_EDGES": MODES[mode]["READ_EDGES"]})
    results = runner.test(test_module="test_rtl_fifo", hdl_toplevel="gray_fifo", build_dir=build, test_dir=build,
                          extra_env={"FIFO_MODE": mode})
    text = Path(results).read_text()
    assert "<failure" not in text and "<error" not in text
    for name in ("placement", "walk_later", "walk_earlier", "walk_on"):
        assert f'name="{name}"' in text
