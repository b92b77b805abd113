import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import I_MAX, I_MIN, ONE_CODE, P_MODULUS, LoopFilter, clamp_gains, code_lines

SATURATE_WORDS = 34000
LEGAL_GAINS = [(kp, ki) for kp in range(4, 13) for ki in range(8, 13) if kp + ki <= 16]
RANDOM_WORDS = 1200

# (kind, late, early): kind is word, gap, load or quarter
WORD, GAP, LOAD, QUARTER = "word", "gap", "load", "quarter"


# STIMULUS

def random_votes(rng, bias):
    total = rng.randint(0, 16)
    late = sum(rng.random() < 0.5 - bias for _ in range(total))
    return late, total - late


def random_stream(rng, words):
    """Random votes broken by idle runs, equal votes, gaps and quarter turns. Load, gap and
    quarter cycles carry random votes on the ports, which the filter must ignore."""
    bias = rng.choice((0.0, 0.15, -0.2, 0.3, -0.05))
    sent = 0
    while sent < words:
        pick = rng.random()
        if pick < 0.10:
            run = [(WORD, 0, 0)] * rng.choice((1, 2, 5, 40, 200))
        elif pick < 0.18:
            count = rng.randint(1, 8)
            run = [(WORD, count, count)]
        elif pick < 0.22:
            run = [(GAP, *random_votes(rng, 0.0))]
        elif pick < 0.25:
            run = [(QUARTER, *random_votes(rng, 0.0)) for _ in range(rng.choice((1, 16)))]
        else:
            run = [(WORD, *random_votes(rng, bias)) for _ in range(rng.randint(1, 30))]
        yield from run
        sent += len(run)


def segments(rng):
    # (kp, ki, start code, cycles)
    for kp, ki in LEGAL_GAINS:
        yield kp, ki, rng.randrange(64), random_stream(rng, RANDOM_WORDS)

    # The unclamped step reaches 65535 and -65535 one code short of each limit, then clamps from 65550.
    yield 4, 12, 20, [(WORD, 0, 15)] * 276
    yield 4, 12, 20, [(WORD, 15, 0)] * 276

    # the integral saturates at both ends, the step clamps and the code wraps
    yield 4, 8, 5, [(WORD, 0, 16)] * SATURATE_WORDS
    yield 4, 8, 60, [(WORD, 16, 0)] * SATURATE_WORDS

    # the register block's clamp of out-of-range gains
    yield 12, 12, 33, random_stream(rng, 300)


def model_cycle(model, kind, late, early):
    if kind == WORD:
        model.update(late, early)
    elif kind == GAP:
        model.update(0, 0)
    elif kind == QUARTER:
        model.quarter_step()


def signed_step(before, after):
    step = (after - before) % P_MODULUS
    return step - P_MODULUS if step >= P_MODULUS // 2 else step


# FILTER AGAINST THE MODEL

@cocotb.test()
async def loop_matches_model(dut):
    rng = random.Random(7)
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    for name in ("load", "update", "quarter_step", "late", "early", "start_code"):
        getattr(dut, name).value = 0
    dut.kp.value = 4
    dut.ki.value = 8
    dut.reset_n.value = 0
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1

    cycles = 0
    mismatches = []
    integrals = set()
    steps = set()
    kinds = {WORD: 0, GAP: 0, LOAD: 0, QUARTER: 0}
    idle = equal = 0
    for kp, ki, start, stream in segments(rng):
        kp, ki = clamp_gains(kp, ki)
        model = LoopFilter(kp, ki, start)
        dut.kp.value = kp
        dut.ki.value = ki
        dut.start_code.value = start
        dut.load.value = 1
        dut.update.value = 1
        dut.late.value, dut.early.value = random_votes(rng, 0.0)
        await FallingEdge(dut.clk)
        dut.load.value = 0
        kinds[LOAD] += 1

        for kind, late, early in stream:
            dut.update.value = int(kind != GAP)
            dut.quarter_step.value = int(kind == QUARTER)
            dut.late.value = late
            dut.early.value = early
            before = model.phase
            model_cycle(model, kind, late, early)
            await FallingEdge(dut.clk)

            cycles += 1
            kinds[kind] += 1
            idle += kind == WORD and late == early == 0
            equal += kind == WORD and late == early > 0
            integrals.add(model.integral)
            if kind != QUARTER:
                steps.add(signed_step(before, model.phase))
            expected = (model.code, model.phase, model.integral)
            actual = (int(dut.code.value), int(dut.phase.value), dut.integral.value.to_signed())
            if actual != expected and len(mismatches) < 10:
                mismatches.append((cycles, kp, ki, kind, late, early, expected, actual))
        dut.update.value = 0
        dut.quarter_step.value = 0

    dut._log.info("compared %d cycles: %s, %d idle words, %d with equal votes", cycles, kinds, idle, equal)
    assert not mismatches, f"code, phase or integral differs (cycle, kp, ki, kind, late, early, model, rtl): {mismatches}"
    assert I_MAX in integrals and I_MIN in integrals, "the integral never saturated"
    limits = {ONE_CODE - 1, -(ONE_CODE - 1), ONE_CODE, -ONE_CODE}
    assert limits <= steps, f"steps {sorted(limits - steps)} never taken"
    assert min(kinds.values()) > 0 and idle > 0 and equal > 0


# LANE LATENCY

VOTE_WORD = 0xF0F000       # eight early votes, no late vote, data low
INJECTIONS = 12
INJECTION_STEPS = (25, 26)  # one step apart, so the code changes follow votes in both halves of a core word
SETTLE_STEPS = 80
RX_OFFSETS_PS = range(7, 1000, 53)

# The code reaches pi this long after the clk_core edge that set it: from the RTL's
# own zero delay to the 600 ps that the SDC's 400 ps output budget leaves of the cycle.
CODE_ARRIVALS_PS = (0, 150, 300, 450, 600)


def packed_lines(code):
    lines = code_lines(code)
    return sum(bit << n for n, bit in enumerate(lines[:16])), lines[16] | lines[17] << 1


CODE_OF_LINES = {packed_lines(code): code for code in range(64)}


async def core_clocks(dut):
    """clk_tx at 2 GHz and clk_core toggled on its rising edge, as in the logic bench."""
    while True:
        await Timer(250, unit="ps")
        dut.clk_tx.value = 1
        dut.clk_core.value = 1 - int(dut.clk_core.value)
        await Timer(250, unit="ps")
        dut.clk_tx.value = 0


async def deserialiser(dut, sent):
    """deser4's output register: the word last sent goes out 15 ps after each rising rx_clk edge."""
    while True:
        await RisingEdge(dut.rx_clk)
        word = sent[0]
        await Timer(15, unit="ps")
        dut.rx_word.value = word


async def code_outputs(dut, arrivals, arrival_ps):
    """therm and sign as set on each rising clk_core edge, with the time they reach pi."""
    while True:
        await RisingEdge(dut.clk_core)
        await ReadOnly()
        lines = (int(dut.therm.value), int(dut.sign.value))
        arrivals.append((get_sim_time("ps") + arrival_ps, lines))


async def interpolator(clock, arrivals, retimed):
    """pi's code flops, clocked on the rising edge of ck2, which is rx_clk here.

    In the lane deck (spice/lane.sp) the ck2 that deser4's divider drives into its own output
    register is the net that clocks pi's retiming in spice/ckpath.sp. In xschem/pi.sch the C2MOS
    masters are open while ck2 is low and the slaves while it is high, so a flop takes the code on
    ck2's rising edge, the edge on which the deserialiser launches rx_word. The two inverters that
    buffer ck2 inside pi and the flops' own delay are left out. A code that arrives exactly at
    the edge is taken one period later."""
    while True:
        await RisingEdge(clock)
        now = get_sim_time("ps")
        while len(arrivals) > 1 and arrivals[1][0] < now:
            arrivals.pop(0)
        if arrivals and arrivals[0][0] < now:
            retimed[0] = arrivals[0][1]


async def lane_delays(dut, offset_ps, arrival_ps):
    """Steps of 2 GHz from the step that hands the deserialiser a word of eight early votes to the first
    word read with the new code in pi's flops, once per injection that moved the code.
    rx_clk rises offset_ps after clk_core, and the code reaches pi arrival_ps after clk_core."""
    dut.clk_core.value = 0
    dut.clk_tx.value = 0
    core = cocotb.start_soon(core_clocks(dut))
    await Timer(250 + offset_ps, unit="ps")
    receive = Clock(dut.rx_clk, 500, unit="ps")
    receive.start()
    dut.reset_n.value = 0
    dut.reset_n_core.value = 0
    dut.rx_word.value = 0
    sent = [0]
    arrivals = []
    retimed = [packed_lines(0)]
    launch = cocotb.start_soon(deserialiser(dut, sent))
    outputs = cocotb.start_soon(code_outputs(dut, arrivals, arrival_ps))
    retiming = cocotb.start_soon(interpolator(dut.rx_clk, arrivals, retimed))
    await Timer(4000, unit="ps")
    dut.reset_n.value = 1
    dut.reset_n_core.value = 1

    schedule = [SETTLE_STEPS + sum(INJECTION_STEPS[n % 2] for n in range(count)) for count in range(INJECTIONS)]
    read = []
    injected = []
    for step in range(schedule[-1] + max(INJECTION_STEPS)):
        await FallingEdge(dut.clk_tx)
        read.append(CODE_OF_LINES[retimed[0]])
        inject = step in schedule
        if inject:
            assert int(dut.state.value) in (2, 3, 4), f"lane in state {int(dut.state.value)}, not running its loop"
            injected.append(step)
        sent[0] = VOTE_WORD if inject else 0
    for task in (core, launch, outputs, retiming):
        task.cancel()
    receive.stop()

    # Idle words hold the code, so at most one change, one code up, follows each word of votes.
    delays = []
    for first, step in enumerate(injected):
        end = injected[first + 1] if first + 1 < len(injected) else len(read)
        changed = [later for later in range(step + 1, end) if read[later] != read[later - 1]]
        assert len(changed) <= 1, f"the code moved {len(changed)} times after one word of votes"
        if changed:
            assert (read[changed[0]] - read[step]) % 64 == 1, "eight early votes moved the code other than one up"
            delays.append(changed[0] - step)
    return delays


@cocotb.test()
async def retiming_model(dut):
    """The model of pi's flops on a clock that rises 100 ps after time zero and every 500 ps."""
    dut.clk.value = 0
    await Timer(100, unit="ps")
    clock = Clock(dut.clk, 500, unit="ps")
    clock.start()
    start = get_sim_time("ps")
    arrivals = [(start + 250, "a"), (start + 500, "b"), (start + 510, "c"), (start + 1000, "d")]
    retimed = ["reset"]
    cocotb.start_soon(interpolator(dut.clk, arrivals, retimed))

    held = []
    await Timer(200, unit="ps")
    for _ in range(4):
        held.append(retimed[0])
        await Timer(500, unit="ps")
    clock.stop()

    # Read 200 ps after each rising edge: taken on rising edges only, and an arrival at the
    # edge waits for the next one.
    assert held == ["reset", "a", "c", "d"], held


@cocotb.test()
async def lane_loop_latency(dut):
    for name in ("enable", "trim_override", "pattern", "error_clear", "tx_data", "far_request", "trim_values",
                 "clk_core", "clk_tx", "rx_clk"):
        getattr(dut, name).value = 0
    dut.kp.value = 4
    dut.ki.value = 8
    dut.start_code.value = 20
    dut.trim_override.value = 1
    dut.trim_values.value = 32 | 32 << 6 | 32 << 12 | 32 << 18
    dut.enable.value = 1

    found = {}
    for arrival in CODE_ARRIVALS_PS:
        for offset in RX_OFFSETS_PS:
            found[arrival, offset] = await lane_delays(dut, offset, arrival)
            dut._log.info("code at pi %d ps and rx_clk %d ps after clk_core: %s steps", arrival, offset,
                          found[arrival, offset])
    every = sorted({delay for delays in found.values() for delay in delays})
    dut._log.info("lane_loop_latency_steps = %s", every)
    assert all(len(delays) >= INJECTIONS // 3 for delays in found.values()), "too few code changes to time"
    with open("lane_loop_latency.txt", "w") as out:
        out.write(" ".join(str(delay) for delay in every) + "\n")
