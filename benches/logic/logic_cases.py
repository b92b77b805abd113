import json
import os
import random
from pathlib import Path

import cocotb

from lanes import (LANES, PATTERN_DATA, PATTERN_MARKER, TRIMS, Bench, LaneSetup, aligned_marker, configure,
                   expect_ready, expect_trim_fail, idle_in_ready, lane_address, mirror_code, quiet_in_ready,
                   silent_vref_shift, track_drift, walk_to_flag, with_fifo_flags)
from model.params import load
from traffic import ONES, READY_WORDS, ZEROS

MAX_WORDS = 6000          # beyond the sequencer's own time-outs, which must end every lane first
BAD_LANE = 5
JITTER_PS = 0.4
VREF_SHIFTS_MV = [-50.0 - 10.0 * step for step in range(21)]   # tried in turn for a silent mirror
EDGE_OFFSET_MV = 12.0
DRIFT_PS_PER_WORD = 0.02  # per 2 GHz word, 24 ps (about 12 codes) over the tracked words
DRIFT_WORDS = 600
IDLE_RUNS = ((ZEROS, 2500), (ONES, 2500))
MIRROR_SHIFTS = (-2, -1, 0, 1, 2)
LOCK_ROW_WORDS = 2000
# The receive FIFO's first read leaves at least half a word either way, and
# the transmit FIFO's at least one word.
WALKS = {0: True, 1: False}   # lane: later
WALK_SLACK_PS = 500
WALK_MAX_PS = 2000


def params():
    return load(os.environ.get("LOGIC_PARAMS", "model/params/typical.json"))


def save(name, bench, outcomes):
    folder = Path(os.environ.get("LOGIC_RESULTS", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    lanes = {}
    for lane, outcome in outcomes.items():
        setup = bench.setups[lane]
        lanes[lane] = {"case": setup.case, "start_code": setup.start_code,
                       "centre": bench.centres[lane], **outcome,
                       "trace": "".join(f"{state}{code:02d} " for state, code in bench.traces[lane])}
    (folder / f"{name}.json").write_text(json.dumps({"run": name, "words": bench.words, "lanes": lanes},
                                                    indent=1, default=str))


def write_unrun(name, lanes):
    folder = Path(os.environ.get("LOGIC_RESULTS", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps({"run": name, "words": 0, "lanes": lanes}, indent=1))


async def bring_up(bench, scripts, max_words):
    """Configures every lane, enables them together, then runs one script a lane."""
    for lane, setup in enumerate(bench.setups):
        if setup is not None:
            bench.start(lane, configure(bench, lane))
    assert await bench.run(2000), "lane configuration did not finish"
    mask = sum(1 << lane for lane, setup in enumerate(bench.setups) if setup is not None)

    def enable():
        yield bench.write(0x004, mask)

    bench.start(-1, enable())
    await bench.run(20)
    bench.start_streams()
    for lane, script in scripts.items():
        bench.start(lane, with_fifo_flags(bench, lane, script))
    finished = await bench.run(max_words)
    outcomes = {}
    for lane in scripts:
        outcome = bench.results.get(lane)
        if outcome is None:
            outcome = {"problems": [f"script did not finish in {max_words} words"]}
        outcomes[lane] = outcome
    return finished, outcomes


def offsets(rng, lane):
    values = [round(rng.uniform(-15.0, 15.0), 1) for _ in range(4)]
    if lane == BAD_LANE:
        values[1] = -100.0          # beyond the E0 trim range
    return tuple(values)


@cocotb.test()
async def sixteen_lanes(dut):
    """Every lane from its own code round the circle, offsets on all four slicers, one beyond the trim range."""
    rng = random.Random(11)
    setups = []
    for lane in range(LANES):
        setups.append(LaneSetup(case="bad_trim" if lane == BAD_LANE else "main", start_code=(4 * lane + 1) % 64,
                                stream={"offsets_mv": offsets(rng, lane), "seed": 100 + lane,
                                        "jitter_ps_rms": JITTER_PS},
                                judge_lock=lane != BAD_LANE))
    bench = Bench(dut, params(), setups)
    await bench.reset()
    scripts = {lane: (expect_trim_fail(bench, lane, MAX_WORDS) if lane == BAD_LANE
                      else expect_ready(bench, lane, MAX_WORDS)) for lane in range(LANES)}
    await bring_up(bench, scripts, MAX_WORDS + READY_WORDS + 400)
    save("sixteen_lanes", bench, {lane: bench.results.get(lane, {"problems": ["no result"]}) for lane in range(LANES)})


async def case_run(dut, name, setups, script_for, check=None, parameters=None, script_words=0):
    parameters = parameters or params()
    bench = Bench(dut, parameters, setups + [None] * (LANES - len(setups)))
    await bench.reset()
    scripts = {lane: script_for(bench, lane) for lane in range(len(setups))}
    await bring_up(bench, scripts, MAX_WORDS + READY_WORDS + 1500 + script_words)
    outcomes = {lane: bench.results.get(lane, {"problems": ["no result"]}) for lane in scripts}
    if check:
        check(bench, outcomes)
    save(name, bench, outcomes)


@cocotb.test()
async def vref_low(dut):
    """vref low enough that the single-edge detector hears no vote at the mirror phase."""
    shifts = (-1, 0, 1, 8)
    seeds = [200 + n for n in range(len(shifts))]

    # The shift is found on the model stream, because how low vref must go depends on the edges.
    vref_shift, mirror = silent_vref_shift(params(), VREF_SHIFTS_MV, seeds[:3], jitter_ps_rms=JITTER_PS)
    if vref_shift is None:
        write_unrun("vref_low", {lane: {"case": "vref_low", "problems": [
            f"no vref shift from {VREF_SHIFTS_MV[0]:.0f} to {VREF_SHIFTS_MV[-1]:.0f} mV silences the detector "
            "at the mirror code with the eye centre still clean"]} for lane in range(len(shifts))})
        return
    stream = {"vref_shift_mv": vref_shift, "jitter_ps_rms": JITTER_PS}
    setups = [LaneSetup(case="vref_low", start_code=(mirror + shift) % 64, stream={**stream, "seed": seed})
              for seed, shift in zip(seeds, shifts)]

    # A lane started at the mirror hears no vote, so only a quarter turn can bring it in.
    def check_turns(bench, outcomes):
        for lane, shift in enumerate(shifts):
            outcomes[lane]["vref_shift_mv"] = vref_shift
            turns = outcomes[lane].get("status", {}).get("quarter_turns", 0)
            if abs(shift) <= 1 and not turns:
                outcomes[lane]["problems"].append("no quarter turn, so the case never met a silent detector")

    await case_run(dut, "vref_low", setups, lambda bench, lane: expect_ready(bench, lane, MAX_WORDS), check_turns)


async def mirror_run(dut, name, parameters, needs_turn=False):
    stream = {"neighbours": "in_step", "jitter_ps_rms": JITTER_PS}
    centre = mirror_code(parameters, **stream)
    setups = [LaneSetup(case=name, start_code=(centre + shift) % 64, stream={**stream, "seed": 300 + n})
              for n, shift in enumerate(MIRROR_SHIFTS)]

    def check(bench, outcomes):
        for outcome in outcomes.values():
            lock = outcome.get("lock_words")
            if lock is not None and lock > LOCK_ROW_WORDS:
                outcome["problems"].append(f"locked after {lock} words, beyond the {LOCK_ROW_WORDS} of the lock row")
        turns = [(outcome.get("status") or {}).get("quarter_turns") for outcome in outcomes.values()]
        if needs_turn and None not in turns and not any(turns):
            outcomes[MIRROR_SHIFTS.index(0)]["problems"].append(
                "no start took a quarter turn, so the case never met the neutral band")

    await case_run(dut, name, setups, lambda bench, lane: expect_ready(bench, lane, MAX_WORDS), check,
                   parameters=parameters)


async def mirror_on_set(dut, name, variable, default, needs_turn=False):
    """The mirror starts on another parameter set; a missing or garbled set fails every lane of the case."""
    path = os.environ.get(variable, default)
    try:
        parameters = load(path)
    except Exception as problem:
        write_unrun(name, {lane: {"case": name, "problems": [f"parameter set {path}: {problem}"]}
                           for lane in range(len(MIRROR_SHIFTS))})
        return
    await mirror_run(dut, name, parameters, needs_turn)


@cocotb.test()
async def mirror(dut):
    """Starts at the mirror phase and two codes either side, neighbours in step."""
    await mirror_run(dut, "mirror", params())


@cocotb.test()
async def mirror_slow(dut):
    """The mirror starts on the slow parameter set, from the ss characterisation."""
    await mirror_on_set(dut, "mirror_slow", "LOGIC_SLOW_PARAMS", "model/params/slow.json")


@cocotb.test()
async def mirror_rc48(dut):
    """The mirror starts on the slow set behind a 48 ps first-order channel. Its crossings leave a
    neutral band at the mirror, so at least one start must take a quarter turn."""
    await mirror_on_set(dut, "mirror_rc48", "LOGIC_RC48_PARAMS", "model/params/rc48.json", needs_turn=True)


@cocotb.test()
async def long_idle(dut):
    """Every lane in READY meets 2,500 words of zeros and 2,500 of ones, then PRBS7 traffic again."""
    rng = random.Random(17)
    setups = [LaneSetup(case="long_idle", start_code=(4 * lane + 3) % 64,
                        stream={"offsets_mv": tuple(round(rng.uniform(-15.0, 15.0), 1) for _ in range(4)),
                                "seed": 700 + lane, "jitter_ps_rms": JITTER_PS})
              for lane in range(LANES)]
    idle_words = sum(count for _, count in IDLE_RUNS)
    await case_run(dut, "long_idle", setups, lambda bench, lane: idle_in_ready(bench, lane, MAX_WORDS, IDLE_RUNS),
                   script_words=idle_words + 300)


@cocotb.test()
async def idle_and_marker(dut):
    """100 idle words in READY, and the marker after PRBS7 lock with 12 mV left on the edge slicers."""
    setups = [LaneSetup(case="idle", start_code=code, stream={"seed": 400 + n, "jitter_ps_rms": JITTER_PS})
              for n, code in enumerate((7, 29, 50))]
    for n, sign in enumerate((1, -1)):
        setups.append(LaneSetup(case="marker_edge_offset", start_code=(20 + 30 * n) % 64,
                                stream={"seed": 410 + n, "jitter_ps_rms": JITTER_PS,
                                        "offsets_mv": (0.0, sign * EDGE_OFFSET_MV, 0.0, sign * EDGE_OFFSET_MV)},
                                trim_override=(32, 32, 32, 32)))

    def script(bench, lane):
        if bench.setups[lane].case == "idle":
            return quiet_in_ready(bench, lane, MAX_WORDS, PATTERN_DATA, 100)
        return quiet_in_ready(bench, lane, MAX_WORDS, PATTERN_MARKER, 100)

    await case_run(dut, "idle_and_marker", setups, script)


@cocotb.test()
async def drift(dut):
    """A slow phase drift that the locked loop tracks with no PRBS7 error."""
    setups = [LaneSetup(case="drift", start_code=code, judge_lock=False,
                        stream={"seed": 500 + n, "jitter_ps_rms": JITTER_PS, "drift_ps_per_word": rate})
              for n, (code, rate) in enumerate(((12, DRIFT_PS_PER_WORD), (44, -DRIFT_PS_PER_WORD)))]
    await case_run(dut, "drift", setups, lambda bench, lane: track_drift(bench, lane, MAX_WORDS, DRIFT_WORDS))


@cocotb.test()
async def word_offsets(dut):
    """All sixteen word offsets, each aligned before READY and reading the marker back."""
    # Every lane starts at the eye centre, so all lock in one UI and the delays give sixteen boundaries.
    centre = (mirror_code(params()) + 16) % 64
    setups = [LaneSetup(case="word_offset", start_code=centre, bit_delay=lane,
                        stream={"seed": 600 + lane, "jitter_ps_rms": JITTER_PS}) for lane in range(LANES)]

    def check_boundaries(bench, outcomes):
        slips = {outcome.get("status", {}).get("slip") for outcome in outcomes.values()}
        if len(slips) != LANES:
            outcomes[0]["problems"].append(f"the lanes aligned on only {len(slips)} different boundaries")

    await case_run(dut, "word_offsets", setups, lambda bench, lane: aligned_marker(bench, lane, MAX_WORDS),
                   check_boundaries)


@cocotb.test()
async def fifo_walk(dut):
    """Lane 0's clocks walk later and lane 1's earlier against clk_core until a FIFO flag sets. The
    lanes are not enabled: the FIFOs run from reset."""
    setups = [LaneSetup(case="fifo_walk", start_code=0, judge_lock=False) for _ in WALKS]
    bench = Bench(dut, params(), setups + [None] * (LANES - len(setups)), swept=(), deep=tuple(WALKS))
    await bench.reset()
    for lane, later in WALKS.items():
        bench.start(lane, walk_to_flag(bench, lane, later, WALK_MAX_PS, WALK_SLACK_PS))
    await bench.run(WALK_MAX_PS + 400)
    save("fifo_walk", bench, {lane: bench.results.get(lane, {"problems": ["no result"]}) for lane in WALKS})


@cocotb.test()
async def train(dut):
    """One lane from the mirror phase on the given parameters, for the lane bench."""
    parameters = params()
    start = mirror_code(parameters)
    setups = [LaneSetup(case="train", start_code=start, stream={"seed": 1, "jitter_ps_rms": JITTER_PS})]
    bench = Bench(dut, parameters, setups + [None] * (LANES - 1))
    await bench.reset()
    enabled_at = []

    def script(bench, lane):
        enabled_at.append(bench.words)
        outcome = yield from expect_ready(bench, lane, MAX_WORDS, after_words=64, delivery=False)
        trims = yield bench.read(lane_address(lane, TRIMS))
        outcome["trims"] = [trims >> shift & 63 for shift in (0, 8, 16, 24)]
        outcome["code"] = bench.codes[lane]
        outcome["words"] = bench.words - enabled_at[0]
        return outcome

    await bring_up(bench, {0: script(bench, 0)}, MAX_WORDS + 400)
    outcome = bench.results.get(0, {"problems": ["no result"], "status": {"state": None}})
    folder = Path(os.environ.get("LOGIC_RESULTS", "build/logic"))
    names = {5: "READY", 6: "FAIL"}
    state = outcome.get("status", {}).get("state")
    trained = {"code": outcome.get("code"), "trims": outcome.get("trims"),
               "state": names.get(state, str(state)), "words": outcome.get("words"),
               "start_code": start, "eye_centre_code": bench.centres[0], "problems": outcome["problems"]}
    (folder / "trained.json").write_text(json.dumps(trained, indent=1) + "\n")
