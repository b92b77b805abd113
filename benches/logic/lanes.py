from dataclasses import dataclass, field

from cocotb.triggers import FallingEdge, ReadWrite

from model.loop import Prbs7Checker, prbs7_sequence
from model.stream import LaneStream
from traffic import (PRBS, PRBS7_WORDS, READY_WORDS, ZEROS, AlignmentError, Traffic, compare, final_lag,
                     prbs_traffic, ready_traffic, word_lag)

LANES = 16
MARKER = 0x4F1A

RESET, TRIM, ACQUIRE, ALIGN, CHECK, READY, FAIL = range(7)
FAIL_TRIM_FLAG = 3
LOCK_BAND_CODES = 3.2            # 0.1 UI
TRIM_RESIDUAL_MV = 4.0           # about one trim step near the centre, plus noise
UI_CODES = 32

PATTERN_AUTO, PATTERN_DATA, PATTERN_PRBS7, PATTERN_MARKER = range(4)

SWEPT_LANES = (0, 1)           # both clocks swept 249 ps either way in every case (logic_tb.sv)

# FIFO flags as the RTL holds them, and their bits in STATUS
FIFO_FLAGS = ("receive overflow", "receive underflow", "transmit overflow", "transmit underflow")
FIFO_FLAG_BITS = (3, 7, 14, 15)


TRAFFIC = PRBS7_WORDS          # core data ahead of READY, which the lane does not send

# DELIVERY CHECK
SETTLE_WORDS = 4               # after READY, for the request to reach the transmitter
PATTERN_SETTLE_WORDS = 8       # after a pattern write, for the register and the gearbox
REFERENCE_WORDS = 124          # READY traffic words that fix the lag, with its first idle words
MAX_LAG = 40


def lane_address(lane, register):
    return 0x100 + 0x20 * lane + 4 * register


CONTROL, TRIM_OVERRIDE, STATUS, TRIMS, LOCK, ERRORS = range(6)


def control_word(kp=4, ki=8, start_code=0, pattern=PATTERN_AUTO, trim_override=False):
    return kp | ki << 4 | start_code << 8 | pattern << 16 | int(trim_override) << 18


def trim_word(trims):
    d0, e0, d1, e1 = trims
    return d0 | e0 << 8 | d1 << 16 | e1 << 24


def decode_status(value):
    flags = sum((value >> bit & 1) << n for n, bit in enumerate(FIFO_FLAG_BITS))
    return {"state": value & 7, "fail_code": value >> 4 & 7, "code": value >> 8 & 63,
            "slip": value >> 16 & 15, "trim_flags": value >> 20 & 15, "quarter_turns": value >> 24 & 255,
            "fifo_flags": flags}


def flag_names(flags):
    return ", ".join(name for n, name in enumerate(FIFO_FLAGS) if flags >> n & 1) or "none"


def decode_code(therm, sign):
    """Code from the 16 thermometer and two sign lines, which must be a proper thermometer."""
    count = bin(therm).count("1")
    if therm != (1 << count) - 1:
        raise ValueError(f"thermometer lines {therm:016b} are not a thermometer")
    quadrant = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}[sign]
    step = 16 - count if quadrant % 2 else count
    if step == 16:
        raise ValueError(f"lines {therm:016b} and sign {sign:02b} are no code")
    return 16 * quadrant + step


def mirror_code(parameters, **stream):
    centre = LaneStream(parameters, start_code=0, seed=0, **stream).eye_centre_code()
    return int(round(centre + 16)) % 64


def open_loop(parameters, code, words, seed, **stream):
    """Votes and PRBS7 errors of a lane held at one code with zero-offset trims, one 2 GHz word a step."""
    lane = LaneStream(parameters, start_code=code, seed=seed, **stream)
    trim = min(range(64), key=lambda value: abs(float(lane.threshold_mv(value))))
    bits = prbs7_sequence(127)
    received, votes = [], 0
    for word in range(words):
        out = lane.step([bits[(8 * word + n) % 127] for n in range(8)], code, (trim,) * 4, False)
        votes += sum(out[8:])
        if word > lane.latency:
            received += [bit for pair in zip(out[:4], out[4:8]) for bit in pair]
    return votes, Prbs7Checker().errors(received)


def silent_vref_shift(parameters, shifts, seeds, words=256, **stream):
    """First vref shift at which the mirror code and one code either side hear no vote while
    the eye centre still reads PRBS7 clean, with the shift and mirror code, or (None, None)."""
    for shift in shifts:
        settings = {**stream, "vref_shift_mv": shift}
        mirror = mirror_code(parameters, **settings)
        centre = (mirror + 16) % 64
        if open_loop(parameters, centre, words, seeds[0], **settings)[1]:
            continue
        if all(open_loop(parameters, (mirror + offset) % 64, words, seed, **settings)[0] == 0
               for offset in (-1, 0, 1) for seed in seeds):
            return shift, mirror
    return None, None


def band_distance(code, centre):
    offset = (code - centre) % UI_CODES
    return min(offset, UI_CODES - offset)


@dataclass
class LaneSetup:
    case: str
    start_code: int
    stream: dict = field(default_factory=dict)    # LaneStream keyword arguments
    trim_override: tuple = None
    bit_delay: int = 0
    judge_lock: bool = True


class Bench:
    """Sixteen RTL lanes, each closed around its own LaneStream through the code that pi's flops hold, one
    2 GHz word a step. The lanes in swept sweep their clocks against clk_core, and those in deep have queues
    for a walk of several periods."""

    def __init__(self, dut, params, setups, swept=SWEPT_LANES, deep=()):
        self.dut = dut
        self.params = params
        self.setups = setups
        self.swept = swept
        self.deep = deep
        self.fifo_flags = [0] * LANES
        self.streams = [None] * LANES
        self.centres = [None] * LANES
        self.delay_lines = [[0] * setup.bit_delay if setup else [] for setup in setups]
        self.words = 0
        self.states = [RESET] * LANES
        self.codes = [0] * LANES
        self.rx_data = [0] * LANES
        self.acquire_start = [None] * LANES
        self.last_outside = [None] * LANES
        self.traces = [[] for _ in range(LANES)]
        self.tracking = [True] * LANES
        self.traffic = [None] * LANES       # None sends PRBS7 by the bench's word count
        self.ready_at = [None] * LANES      # first sent word of READY traffic
        self.lags = [None] * LANES
        self.sent = [[] for _ in range(LANES)]
        self.delivered = [[] for _ in range(LANES)]
        self.stepping = False
        self.queue = []
        self.scripts = {}
        self.waiting = {}
        self.results = {}
        self.apb_phase = 0
        self.apb_ready = 0
        self.apb_value = 0

    # REGISTERS

    def write(self, address, value):
        return ("write", address, value)

    def read(self, address):
        return ("read", address)

    def _apb(self):
        """One core cycle of the APB transfer at the head of the queue."""
        dut = self.dut
        if not self.queue:
            return
        lane, op = self.queue[0]
        if self.apb_phase == 0:
            dut.psel.value = 1
            dut.penable.value = 0
            dut.paddr.value = op[1]
            dut.pwrite.value = int(op[0] == "write")
            dut.pwdata.value = op[2] if op[0] == "write" else 0
            self.apb_phase = 1
        elif self.apb_phase == 1:
            dut.penable.value = 1
            self.apb_ready = int(dut.pready.value)
            self.apb_value = int(dut.prdata.value)
            self.apb_phase = 2
        else:
            # pready and prdata as they stood in the access cycle just ended
            # decide whether that cycle ended the transfer. A read waits three
            # cycles.
            if not self.apb_ready:
                self.apb_ready = int(dut.pready.value)
                self.apb_value = int(dut.prdata.value)
                return
            value = self.apb_value if op[0] == "read" else None
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.apb_phase = 0
            self.queue.pop(0)
            self.waiting[lane] = ("done", value)

    # SCRIPTS

    def start(self, lane, script):
        self.scripts[lane] = script
        self.waiting[lane] = ("done", None)

    def _advance(self):
        for lane in list(self.scripts):
            status = self.waiting.get(lane)
            if status is None:
                continue
            value = status[1]
            self.waiting[lane] = ("done", None)
            try:
                request = self.scripts[lane].send(value)
            except StopIteration as finished:
                self.results[lane] = finished.value
                del self.scripts[lane]
                del self.waiting[lane]
                continue
            if request is not None:
                self.queue.append((lane, request))
                self.waiting[lane] = None

    # ONE WORD

    def _lock_tracking(self, lane, state):
        setup = self.setups[lane]
        if setup is None or not setup.judge_lock or not self.tracking[lane]:
            return
        if state == ACQUIRE and self.acquire_start[lane] is None:
            self.acquire_start[lane] = self.words
        if self.acquire_start[lane] is not None:
            if band_distance(self.codes[lane], self.centres[lane]) > LOCK_BAND_CODES:
                self.last_outside[lane] = self.words

    def lock_words(self, lane):
        if self.acquire_start[lane] is None:
            return None
        if self.last_outside[lane] == self.words:
            return None
        last = self.last_outside[lane]
        if last is None:
            return 0
        return last + 1 - self.acquire_start[lane]

    def start_streams(self):
        for lane, setup in enumerate(self.setups):
            if setup is None:
                continue
            stream = LaneStream(self.params, start_code=setup.start_code, **setup.stream)
            self.streams[lane] = stream
            self.centres[lane] = stream.eye_centre_code()
        self.stepping = True

    async def step(self):
        dut = self.dut
        await FallingEdge(dut.clk_bench)

        # A swept lane's rx_clk can rise on this bench edge, and the code pi takes on it is the one
        # for the word written now, which leaves on the next rx_clk edge. The step therefore reads
        # once the flops of this instant have taken their code.
        await ReadWrite()
        core_edge = int(dut.clk_core.value) == 0
        tx = int(dut.tx_seen.value)
        therm = int(dut.therm_retimed.value)
        sign = int(dut.sign_retimed.value)
        trims = int(dut.trims.value)
        cal = int(dut.cal.value)
        rx = 0
        if self.stepping:
            for lane, stream in enumerate(self.streams):
                if stream is None:
                    continue
                code = decode_code(therm >> 16 * lane & 0xFFFF, sign >> 2 * lane & 3)
                self.codes[lane] = code
                bits = [tx >> (8 * lane + n) & 1 for n in range(8)]
                line = self.delay_lines[lane]
                if line:
                    line.extend(bits)
                    bits = line[:8]
                    del line[:8]
                lane_trims = tuple(trims >> (24 * lane + 6 * n) & 63 for n in range(4))
                word = stream.step(bits, code, lane_trims, bool(cal >> lane & 1))
                packed = 0
                for n, value in enumerate(word):
                    packed |= value << n
                rx |= packed << 24 * lane
        dut.rx_word_sent.value = rx

        if core_edge:
            core = 0
            for lane, traffic in enumerate(self.traffic):
                word = TRAFFIC[self.words % len(TRAFFIC)] if traffic is None else traffic.word()
                self.sent[lane].append(word)
                core |= word << 16 * lane
            dut.tx_data.value = core
            self.words += 1
            state_vector = int(dut.lane_state.value)
            data_vector = int(dut.rx_data.value)
            flag_vector = int(dut.lane_fifo_flags.value)
            for lane in range(LANES):
                self.states[lane] = state_vector >> 3 * lane & 7
                self.fifo_flags[lane] = flag_vector >> 4 * lane & 15
                self.rx_data[lane] = data_vector >> 16 * lane & 0xFFFF
                self.delivered[lane].append(self.rx_data[lane])
                if self.states[lane] == READY and self.ready_at[lane] is None:
                    self.ready_at[lane] = self.words
                    if self.traffic[lane] is None:
                        self.traffic[lane] = ready_traffic()
                if self.stepping:
                    self._lock_tracking(lane, self.states[lane])
                    self.traces[lane].append((self.states[lane], self.codes[lane]))
            self._apb()
            self._advance()

    def send(self, lane, traffic):
        """Core words for the lane from the next word on."""
        self.traffic[lane] = traffic
        return self.words

    def walk(self, lane, later):
        """Both clocks of the lane walk 1 ps a core cycle, later or earlier, until stop_walk."""
        name = "walking_later" if later else "walking_earlier"
        getattr(self.dut, name).value = int(getattr(self.dut, name).value) | 1 << lane

    def stop_walk(self, lane):
        for name in ("walking_later", "walking_earlier"):
            getattr(self.dut, name).value = int(getattr(self.dut, name).value) & ~(1 << lane)

    def offset_ps(self, lane):
        """How far the lane's clocks have walked since reset, ps."""
        value = int(self.dut.offsets.value) >> 16 * lane & 0xFFFF
        return value - 0x10000 if value & 0x8000 else value

    async def bench_edges(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_bench)

    async def reset(self):
        """Holds reset while the lane clocks go back to their own phases and the bench queues refill."""
        dut = self.dut

        # Reset is counted in bench edges from a falling edge with clk_core low. cocotb starts the
        # first case at 0 ps and every later one 1 ps after the last ended, so timers from the case's
        # start would give a case run first one core cycle less between reset release and enable.
        await self.bench_edges(1)
        if int(dut.clk_core.value):
            await self.bench_edges(1)

        dut.reset_n.value = 0
        dut.rx_word_sent.value = 0
        dut.tx_data.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.walking_later.value = 0
        dut.walking_earlier.value = 0
        dut.sweeping.value = sum(1 << lane for lane in self.swept)
        dut.deep.value = sum(1 << lane for lane in self.deep)
        dut.restart.value = 1
        await self.bench_edges(4)
        dut.restart.value = 0
        await self.bench_edges(6)
        dut.reset_n.value = 1
        for _ in range(10):
            await self.step()

    async def run(self, max_words):
        """Steps until every script has finished or max_words core words have passed."""
        limit = self.words + max_words
        while (self.scripts or self.queue) and self.words < limit:
            await self.step()
        return self.words < limit


# SCRIPTS, ONE A LANE

def wait_words(count):
    for _ in range(count):
        yield


def configure(bench, lane):
    setup = bench.setups[lane]
    override = setup.trim_override is not None
    if override:
        yield bench.write(lane_address(lane, TRIM_OVERRIDE), trim_word(setup.trim_override))
    yield bench.write(lane_address(lane, CONTROL), control_word(start_code=setup.start_code,
                                                               trim_override=override))
    return None


def wait_for_end(bench, lane, max_words):
    for _ in range(max_words):
        if bench.states[lane] in (READY, FAIL):
            break
        yield
    status = yield bench.read(lane_address(lane, STATUS))
    return decode_status(status)


def set_pattern(bench, lane, pattern):
    setup = bench.setups[lane]
    return bench.write(lane_address(lane, CONTROL), control_word(start_code=setup.start_code, pattern=pattern,
                                                                 trim_override=setup.trim_override is not None))


def lock_judged(bench, lane, outcome):
    """Lock is judged up to here, and the words that follow no longer count."""
    lock = bench.lock_words(lane)
    bench.tracking[lane] = False
    if bench.setups[lane].judge_lock:
        outcome["lock_words"] = lock
        if lock is None:
            outcome["problems"].append("never settled within 0.1 UI of the eye centre")


def fix_lag(bench, lane, outcome):
    """The lane's whole-word lag from delivered to sent words, found on its first READY traffic."""
    first = bench.ready_at[lane] + SETTLE_WORDS
    try:
        bench.lags[lane] = word_lag(bench.sent[lane], bench.delivered[lane], first, REFERENCE_WORDS, MAX_LAG)
    except AlignmentError as problem:
        outcome["problems"].append(f"READY traffic: {problem}")
    return bench.lags[lane]


def check_delivery(bench, lane, outcome, first, key="delivery"):
    """Delivered against sent words at the lane's lag, from sent word first to the last delivered."""
    lag = bench.lags[lane]
    if lag is None:
        outcome["problems"].append(f"{key}: no lag, so the delivered words were not compared")
        return None
    result = compare(bench.sent[lane], bench.delivered[lane], lag, first, len(bench.delivered[lane]) - lag)
    outcome[key] = {**vars(result), "lag": lag, "end_lag": None}
    try:
        outcome[key]["end_lag"] = final_lag(bench.sent[lane], bench.delivered[lane], REFERENCE_WORDS, MAX_LAG, first)
    except AlignmentError as problem:
        outcome["problems"].append(f"{key}: no lag at the end: {problem}")
    if outcome[key]["end_lag"] not in (None, lag):
        outcome["problems"].append(f"{key}: the lag moved from {lag} to {outcome[key]['end_lag']} words")
    if result.shifted:
        outcome["problems"].append(f"{key}: {result.shifted} of {result.words} words delivered shifted, "
                                   f"the first by {result.first_offset:+d} bits at sent word {result.first_shifted}")
    if result.wrong:
        outcome["problems"].append(f"{key}: {result.wrong} of {result.words} words delivered wrong, "
                                   f"the first at sent word {result.first_wrong}")
    return result


REFERENCE_SPAN = SETTLE_WORDS + REFERENCE_WORDS + MAX_LAG


def expect_ready(bench, lane, max_words, after_words=READY_WORDS, delivery=True):
    """A lane that must reach READY, locked within 0.1 UI of the eye centre, with trims that
    null the slicer offsets. In READY the far end sends core data, PRBS7 with idle runs, and
    every word must be delivered as it was sent."""
    if delivery and after_words < REFERENCE_SPAN:
        raise ValueError(f"{after_words} words in READY cannot fix the lag, which needs {REFERENCE_SPAN}")
    status = yield from wait_for_end(bench, lane, max_words)
    outcome = {"status": status, "problems": []}
    if status["state"] != READY:
        outcome["problems"].append(f"ended in state {status['state']} with fail code {status['fail_code']}")
        bench.tracking[lane] = False
        return outcome
    if bench.setups[lane].trim_override is None:
        trims = yield bench.read(lane_address(lane, TRIMS))
        trims = [trims >> shift & 63 for shift in (0, 8, 16, 24)]
        stream = bench.streams[lane]
        residual = [float(stream.threshold_mv(trim)) + float(offset)
                    for trim, offset in zip(trims, stream.offsets_mv)]
        outcome.update(trims=trims, trim_residual_mv=[round(value, 2) for value in residual])
        if max(abs(value) for value in residual) > TRIM_RESIDUAL_MV:
            outcome["problems"].append(f"trims {trims} leave {outcome['trim_residual_mv']} mV")
    yield from wait_words(after_words)
    lock_judged(bench, lane, outcome)
    if delivery and fix_lag(bench, lane, outcome) is not None:
        check_delivery(bench, lane, outcome, bench.ready_at[lane] + SETTLE_WORDS)
    return outcome


def expect_trim_fail(bench, lane, max_words):
    status = yield from wait_for_end(bench, lane, max_words)
    outcome = {"status": status, "problems": []}
    if status["state"] != FAIL or status["fail_code"] != FAIL_TRIM_FLAG or not status["trim_flags"]:
        outcome["problems"].append(f"expected FAIL with a flagged trim, got {status}")
    return outcome


def held_in_ready(bench, lane, outcome, before, what, settle_words=64, check_words=200):
    """Once traffic is back: PRBS7 errors over check_words after settle_words, and the status
    against the one read before the words of kind what. Returns the errors and quarter turns."""
    yield from wait_words(settle_words)
    yield bench.write(lane_address(lane, ERRORS), 0)
    yield from wait_words(check_words)
    errors = yield bench.read(lane_address(lane, ERRORS))
    after = decode_status((yield bench.read(lane_address(lane, STATUS))))
    distance = band_distance(bench.codes[lane], bench.centres[lane])
    turns = after["quarter_turns"] - before["quarter_turns"]
    outcome.update(before=before, after=after, final_distance=distance)
    if turns:
        outcome["problems"].append(f"{turns} quarter turns after the {what} words")
    if after["slip"] != before["slip"]:
        outcome["problems"].append("word boundary moved")
    if after["state"] != READY:
        outcome["problems"].append(f"left READY for state {after['state']}")
    if errors:
        outcome["problems"].append(f"{errors} PRBS7 errors after the {what} words")
    if distance > LOCK_BAND_CODES:
        outcome["problems"].append(f"code {bench.codes[lane]} is {distance:.1f} codes from the eye centre")
    return errors, turns


def quiet_in_ready(bench, lane, max_words, pattern, quiet_words, ready_words=READY_WORDS):
    """READY, then quiet_words of idle data or of the marker with no quarter turn and the
    same word boundary, then traffic with no PRBS7 error and the code back in the lock band."""
    outcome = yield from expect_ready(bench, lane, max_words, after_words=ready_words)
    if outcome["problems"]:
        return outcome
    before = decode_status((yield bench.read(lane_address(lane, STATUS))))
    if pattern == PATTERN_DATA:
        quiet = bench.send(lane, Traffic(((ZEROS, None),)))
    else:
        yield set_pattern(bench, lane, pattern)
    markers = 0
    for _ in range(quiet_words):
        yield
        markers += bench.rx_data[lane] == MARKER
    bench.send(lane, prbs_traffic())
    yield set_pattern(bench, lane, PATTERN_AUTO)
    resumed = bench.words
    errors, _ = yield from held_in_ready(bench, lane, outcome, before, "quiet")
    outcome.update(errors=errors, markers=markers)
    if pattern == PATTERN_MARKER and markers < quiet_words - 16:
        outcome["problems"].append(f"marker read on only {markers} of {quiet_words} words")

    # The marker replaces the core words, so only the traffic after it is compared.
    check_delivery(bench, lane, outcome, quiet if pattern == PATTERN_DATA else resumed + PATTERN_SETTLE_WORDS,
                   "quiet_delivery")
    return outcome


def idle_in_ready(bench, lane, max_words, runs, settle_words=64, check_words=200):
    """READY, then constant core words in runs of (word, count), then PRBS7 traffic. Every word
    must come back as it was sent, with no quarter turn, and the traffic with no PRBS7 error."""
    outcome = yield from expect_ready(bench, lane, max_words, after_words=REFERENCE_SPAN)
    if outcome["problems"]:
        return outcome
    before = decode_status((yield bench.read(lane_address(lane, STATUS))))
    first = bench.send(lane, Traffic(tuple(runs) + ((PRBS, None),)))
    yield from wait_words(sum(count for _, count in runs))
    errors, turns = yield from held_in_ready(bench, lane, outcome, before, "idle", settle_words, check_words)
    outcome.update(idle_first=first, idle_errors=errors, idle_turns=turns)
    delivery = check_delivery(bench, lane, outcome, first, "idle_delivery")
    if delivery is not None:
        outcome.update(idle_shifted=delivery.shifted, idle_wrong=delivery.wrong)
    return outcome


def track_drift(bench, lane, max_words, track_words):
    """READY, then track_words of traffic with no PRBS7 error while the data phase drifts."""
    outcome = yield from wait_for_end(bench, lane, max_words)
    outcome = {"status": outcome, "problems": []}
    if outcome["status"]["state"] != READY:
        outcome["problems"].append(f"ended in state {outcome['status']['state']}")
        return outcome
    # READY traffic until the lag is fixed, then PRBS7 alone, which the error counter can check
    yield from wait_words(REFERENCE_SPAN)
    fix_lag(bench, lane, outcome)
    bench.send(lane, prbs_traffic())
    yield from wait_words(64)
    first_code = bench.codes[lane]
    yield bench.write(lane_address(lane, ERRORS), 0)
    moved = 0
    previous = first_code
    for _ in range(track_words):
        yield
        step = (bench.codes[lane] - previous + 32) % 64 - 32
        moved += step
        previous = bench.codes[lane]
    errors = yield bench.read(lane_address(lane, ERRORS))
    after = decode_status((yield bench.read(lane_address(lane, STATUS))))
    outcome.update(errors=errors, code_moved=moved, after=after)
    if errors:
        outcome["problems"].append(f"{errors} PRBS7 errors while drifting")
    if after["state"] != READY:
        outcome["problems"].append(f"left READY for state {after['state']}")
    check_delivery(bench, lane, outcome, bench.ready_at[lane] + SETTLE_WORDS)
    return outcome


def with_fifo_flags(bench, lane, script):
    """The script, then a last read of STATUS, whose FIFO flags must all be clear."""
    outcome = yield from script
    status = decode_status((yield bench.read(lane_address(lane, STATUS))))
    outcome["fifo_flags"] = status["fifo_flags"]
    if status["fifo_flags"]:
        outcome["problems"].append(f"FIFO flags set: {flag_names(status['fifo_flags'])}")
    return outcome


def walk_to_flag(bench, lane, later, max_ps, slack_ps):
    """Walks the lane's clocks against clk_core until one of its FIFO flags sets, which must be
    past slack_ps and within max_ps, must read in STATUS and must clear on a write to STATUS."""
    outcome = {"problems": [], "walk": "later" if later else "earlier", "walk_ps": None}
    yield from wait_words(64)
    status = decode_status((yield bench.read(lane_address(lane, STATUS))))
    if status["fifo_flags"]:
        outcome["problems"].append(f"FIFO flags set before the walk: {flag_names(status['fifo_flags'])}")
        return outcome
    bench.walk(lane, later)
    while not bench.fifo_flags[lane] and abs(bench.offset_ps(lane)) < max_ps:
        yield
    walked = abs(bench.offset_ps(lane))
    bench.stop_walk(lane)
    if not bench.fifo_flags[lane]:
        outcome["problems"].append(f"no FIFO flag after a walk of {walked} ps")
        return outcome
    outcome.update(walk_ps=walked, raised=flag_names(bench.fifo_flags[lane]))
    if walked <= slack_ps:
        outcome["problems"].append(f"a FIFO flag after a walk of {walked} ps, inside the {slack_ps} ps of slack")

    status = decode_status((yield bench.read(lane_address(lane, STATUS))))
    outcome["fifo_flags"] = status["fifo_flags"]
    if not status["fifo_flags"]:
        outcome["problems"].append("the flag does not read in STATUS")
    yield bench.write(lane_address(lane, STATUS), 0)
    yield from wait_words(16)
    status = decode_status((yield bench.read(lane_address(lane, STATUS))))
    outcome["flags_after_clear"] = status["fifo_flags"]
    if status["fifo_flags"]:
        outcome["problems"].append(f"FIFO flags still set after a write to STATUS: {flag_names(status['fifo_flags'])}")
    return outcome


def aligned_marker(bench, lane, max_words):
    """READY, then the marker must read back on the found word boundary."""
    outcome = yield from quiet_in_ready(bench, lane, max_words, PATTERN_MARKER, 48, ready_words=REFERENCE_SPAN)
    return outcome
