import cocotb
from cocotb.triggers import Timer

from model.loop import code_lines


@cocotb.test()
async def lines_match_model(dut):
    for code in range(64):
        dut.code.value = code
        await Timer(1, unit="ns")
        therm = int(dut.therm.value)
        sign = int(dut.sign.value)
        lines = [therm >> n & 1 for n in range(16)] + [sign & 1, sign >> 1 & 1]
        assert lines == code_lines(code), f"code {code}: {lines} against {code_lines(code)}"
