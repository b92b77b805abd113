import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from model.loop import clamp_gains


async def transfer(dut, address, value=None, idle=True):
    """One APB transfer, followed by an idle cycle unless idle is False."""
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(value is not None)
    dut.paddr.value = address
    dut.pwdata.value = value or 0
    await FallingEdge(dut.clk)
    dut.penable.value = 1
    # pready, prdata and pslverr as they stand in an access cycle are taken by
    # the rising edge that ends it. A read waits three cycles, a write none.
    waits = 0
    while not int(dut.pready.value):
        waits += 1
        assert waits <= 3, "more than three wait states"
        await FallingEdge(dut.clk)
    assert waits == (0 if value is not None else 3), f"{waits} wait states"
    result = int(dut.prdata.value), int(dut.pslverr.value)
    await FallingEdge(dut.clk)
    dut.penable.value = 0
    if idle:
        dut.psel.value = 0
        dut.pwrite.value = 0
        await FallingEdge(dut.clk)
    return result

async def write_watch(dut, address, value, *names):
    """A write of value to address, with the named outputs read in its access cycle and the two after."""
    seen = {name: [] for name in names}
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.pwdata.value = value
    dut.paddr.value = address
    await FallingEdge(dut.clk)
    dut.penable.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)
        for name in names:
            seen[name].append(int(getattr(dut, name).value))
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
    return seen


@cocotb.test()
async def registers(dut):
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "state", "fail_code", "code", "slip",
                 "trim_flags", "quarter_turns", "trims", "lock_words", "error_count", "fifo_flags"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    await FallingEdge(dut.clk)

    assert await transfer(dut, 0x000) == (0x4E560001, 0)
    assert (await transfer(dut, 0x100))[0] == 4 | 8 << 4, "reset gains"
    assert (await transfer(dut, 0x104))[0] == 0x20202020, "reset trims"
    assert (await transfer(dut, 0x004))[0] == 0, "reset enable"

    # gains are clamped as the model clamps them, lane 11 here
    for kp in range(16):
        for ki in range(16):
            await transfer(dut, 0x100 + 0x20 * 11, kp | ki << 4 | 45 << 8 | 2 << 16)
            value, _ = await transfer(dut, 0x100 + 0x20 * 11)
            assert (value & 15, value >> 4 & 15) == clamp_gains(kp, ki), (kp, ki, hex(value))
            assert value >> 8 & 63 == 45 and value >> 16 & 3 == 2
            assert int(dut.kp.value) >> 44 & 15 == value & 15

    await transfer(dut, 0x104 + 0x20 * 3, 0x3F2A1501)
    assert int(dut.trim_values.value) >> 72 & 0xFFFFFF == 0x01 | 0x15 << 6 | 0x2A << 12 | 0x3F << 18

    # status of lane 9
    dut.state.value = 5 << 27
    dut.code.value = 37 << 54
    dut.slip.value = 6 << 36
    dut.quarter_turns.value = 3 << 72
    value, _ = await transfer(dut, 0x108 + 0x20 * 9)
    assert value == 5 | 37 << 8 | 6 << 16 | 3 << 24, hex(value)
    assert await transfer(dut, 0x008) == (1 << 9, 0)
    dut.state.value = 5 << 27 | 6 << 6
    assert await transfer(dut, 0x00C) == (1 << 2, 0)
    dut.state.value = 5 << 27

    # FIFO flags of lane 9 in the spare bits of STATUS: receive overflow 3,
    # receive underflow 7, transmit overflow 14, transmit underflow 15
    for flag, bit in enumerate((3, 7, 14, 15)):
        dut.fifo_flags.value = 1 << (36 + flag)
        value, _ = await transfer(dut, 0x108 + 0x20 * 9)
        assert value == 5 | 37 << 8 | 6 << 16 | 3 << 24 | 1 << bit, (flag, hex(value))
    dut.fifo_flags.value = 0xF << 32
    value, _ = await transfer(dut, 0x108 + 0x20 * 8)
    assert value == 0x0000C088, hex(value)
    dut.fifo_flags.value = 0

    # a write lands on the second edge after its setup phase, because the bus
    # is staged and then passed to the lane: here the gains of lane 2
    seen = (await write_watch(dut, 0x100 + 0x20 * 2, 6 | 9 << 4, "kp"))["kp"]
    assert [value >> 8 & 15 for value in seen] == [4, 6, 6], seen

    # a write to ERRORS pulses the clear of that lane only, on the same edge
    seen = (await write_watch(dut, 0x114 + 0x20 * 4, 0, "error_clear"))["error_clear"]
    assert seen == [0, 1 << 4, 0], seen

    # a write to STATUS pulses the FIFO flag clear of that lane only, and
    # leaves the error clear alone
    pulses = await write_watch(dut, 0x108 + 0x20 * 13, 0, "fifo_clear", "error_clear")
    seen, errors = pulses["fifo_clear"], pulses["error_clear"]
    assert seen == [0, 1 << 13, 0] and errors == [0, 0, 0], (seen, errors)

    # a read whose setup phase follows a write's access phase returns the
    # written value, in a lane and in the top
    for address, value in ((0x100 + 0x20 * 6, 7 | 9 << 4 | 12 << 8 | 1 << 16 | 1 << 18),
                           (0x104 + 0x20 * 15, 0x05040302), (0x004, 0xA5C3)):
        await transfer(dut, address, value, idle=False)
        assert (await transfer(dut, address))[0] == value, hex(address)

    # back-to-back reads each return their own register
    assert (await transfer(dut, 0x104 + 0x20 * 15, idle=False))[0] == 0x05040302
    assert (await transfer(dut, 0x000, idle=False))[0] == 0x4E560001
    assert (await transfer(dut, 0x100 + 0x20 * 6))[0] == 7 | 9 << 4 | 12 << 8 | 1 << 16 | 1 << 18

    assert (await transfer(dut, 0x11C))[1] == 1, "unmapped address"
    assert (await transfer(dut, 0x010))[1] == 1, "unmapped address"
