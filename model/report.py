import copy
import math
import sys
import time
from pathlib import Path

import numpy as np

from .loop import CODES, AcquireLoop, Prbs7, Prbs7Checker
from .params import ParamsError, load
from .stream import LaneStream

Q_1E15 = 7.941  # Gaussian tail at an estimated 1e-15
RJ_PS_RMS = 0.4
LOCK_UI = 0.1
# The deserialiser's word to the code in pi's retiming flops in core words, the filter's step word
# aside, at the FIFO phase and code arrival that take longest and rounded up to a whole word
# (tests/test_rtl_loop.py measures it on the RTL lane)
CODE_DELAY_WORDS = 10

LOCK_WORDS = 2500
LOCK_CONFIRM_WORDS = 500
START_STRIDE = 4
MIRROR_SPAN = 2
DITHER_SETTLE_WORDS = 600
DITHER_WORDS = 2400
SEED = 7

# Drift rates are in ps a 2 GHz word, the stream's unit.
DRIFT_SLOW_PS = 0.02  # as the logic bench's drift case
DRIFT_FAST_PS = 0.25  # about a quarter code a core word, near the slew limit
DRIFT_SETTLE_WORDS = 300  # beyond the worst start's lock word
DRIFT_WORDS = 600
DRIFT_SEARCH_STEPS = 6
DRIFT_SEARCH_WORDS = 400
LOST_UI = 0.5


# PEAK DISTORTION

def cursors(response, step, ui, times):
    """response at times + k UI for every k that reaches into it; rows follow `times`."""
    response = np.asarray(response, float)
    span = len(response) * step
    low = -int(math.ceil(span / ui)) - 1
    k = np.arange(low, -low + 1)
    at = np.asarray(times, float)[:, None] + k * ui
    values = np.interp(at / step, np.arange(len(response)), response, left=0.0, right=0.0)
    return values, k


def peak_distortion(params, times):
    """Worst one and worst zero (V) when bit 0 is sampled at `times` after its launch,
    with every other victim bit and both neighbours' bits set against it."""
    step, ui = params["step_ps"], params["ui_ps"]
    values, k = cursors(params["pulse_v"], step, ui, times)
    main = values[:, k == 0][:, 0]
    others = values[:, k != 0]
    worst_one = main + np.sum(np.minimum(others, 0), axis=1)
    worst_zero = np.sum(np.maximum(others, 0), axis=1)
    for name in ("aggr1", "aggr3"):
        crosstalk, _ = cursors(params["crosstalk_v"][name], step, ui, times)
        worst_one = worst_one + np.sum(np.minimum(crosstalk, 0), axis=1)
        worst_zero = worst_zero + np.sum(np.maximum(crosstalk, 0), axis=1)
    return worst_one, worst_zero


def open_interval(times, is_open):
    """Longest run of open samples as (first, last) time; (nan, nan) when closed."""
    best, length, first = (math.nan, math.nan), 0, None
    longest = 0
    for index, flag in enumerate(is_open):
        if flag:
            if length == 0:
                first = index
            length += 1
            if length > longest:
                longest = length
                best = (times[first], times[index])
        else:
            length = 0
    return best


def bathtub(params, threshold_v, tx_jitter_pp_ps, rj_ps_rms, q=Q_1E15, resolution=0.1):
    """Walls of the timing bathtub at the slicer threshold in ps after the bit's launch.

    Peak distortion (ISI, crosstalk) decides where the eye is open on the pulse of
    the mean driver. Transmit jitter takes half its peak-to-peak off each wall, the
    rise and fall skew half of itself (rising and falling crossings sit that far
    either side of the mean), and random jitter its Gaussian tail."""
    peak = np.argmax(params["pulse_v"]) * params["step_ps"]
    ui = params["ui_ps"]
    times = np.arange(peak - ui, peak + ui, resolution)
    worst_one, worst_zero = peak_distortion(params, times)
    left, right = open_interval(times, (worst_one > threshold_v) & (worst_zero < threshold_v))
    shrink = tx_jitter_pp_ps / 2 + abs(params.get("tx_skew_ps", 0.0)) / 2 + q * rj_ps_rms
    return left + shrink, right - shrink


def wall_distance(instant, left, right):
    """Distance from a sampling instant to the nearer wall; negative outside."""
    return min(instant - left, right - instant)


def timing_margin_ui(distances_ps, ui):
    return 2 * min(distances_ps) / ui


def eye_height_pd(params, threshold_v, resolution=0.1):
    """Peak-distortion vertical opening at the best phase within half a UI of the centre of
    the opening at the threshold, and the width of that opening in UI."""
    peak = np.argmax(params["pulse_v"]) * params["step_ps"]
    ui = params["ui_ps"]
    times = np.arange(peak - ui, peak + ui, resolution)
    worst_one, worst_zero = peak_distortion(params, times)
    opening = worst_one - worst_zero
    left, right = open_interval(times, (worst_one > threshold_v) & (worst_zero < threshold_v))
    if math.isnan(left):
        return float(max(np.max(opening), 0.0)), 0.0
    centre = (left + right) / 2
    near = np.abs(times - centre) <= ui / 2
    return float(np.max(opening[near])), min((right - left + resolution) / ui, 1.0)


# LOOP ON THE STREAM

def run_loop(params, start_code, words, *, rule="single_edge", neighbours="in_step", seed=SEED,
             jitter_ps_rms=RJ_PS_RMS, kp=4, ki=8):
    """ACQUIRE on the stream word by word; returns the code in force at the interpolator each core word."""
    stream = LaneStream(params, start_code=start_code, seed=seed, neighbours=neighbours,
                        jitter_ps_rms=jitter_ps_rms, rule=rule)
    loop = AcquireLoop(kp=kp, ki=ki, code=start_code)
    generator = Prbs7()
    checker = Prbs7Checker()
    pending = [start_code] * CODE_DELAY_WORDS
    trims = (trimmed_code(stream),) * 4
    in_force = []
    for _ in range(words):
        code = pending.pop(0)
        in_force.append(code)
        bits, late, early = core_word(stream, generator, code, trims)
        pending.append(loop.word(late, early, checker.errors(bits)))
    return np.array(in_force), stream, loop.turns


def core_word(stream, generator, code, trims):
    """Two 2 GHz words of PRBS7 at one code: the 16 data bits in order, late votes, early votes."""
    late = early = 0
    bits = []
    for _half in range(2):
        out = stream.step(generator.bits(8), code, trims, False)
        for m in range(4):
            bits += (out[m], out[4 + m])
        late += sum(out[8:12]) + sum(out[16:20])
        early += sum(out[12:16]) + sum(out[20:24])
    return bits, late, early


def locked_instants(clock, slicer, codes):
    """Sampling instants of a code record, taken round the clock period to stay near the
    first one, so that a loop dithering across code 63 to 0 reads a step, not a period."""
    times = clock.sample_time(slicer, np.asarray(codes, float))
    return times[0] + np.mod(times - times[0] + clock.period / 2, clock.period) - clock.period / 2


def trimmed_code(stream):
    """Trim code whose threshold lies nearest vref, where the offset search would stop."""
    return int(np.argmin(np.abs(stream.threshold_mv(np.arange(64)))))


def lock_word(errors_ui, limit=LOCK_UI, confirm=LOCK_CONFIRM_WORDS):
    """First word after which the phase error stays within the limit, or None when the
    record does not hold `confirm` words of it."""
    outside = np.nonzero(np.abs(errors_ui) > limit)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return first if len(errors_ui) - first >= confirm else None


def worst_lock(found, words):
    """Slowest start; a start that never locked counts as the whole run."""
    return max(words if word is None else word for word in found)


def lock_starts(centre_code):
    mirror = int(round(centre_code + 16)) % 64
    around = list(range(0, 64, START_STRIDE))
    near_mirror = [(mirror + offset + half) % 64 for half in (0, 32) for offset in range(-MIRROR_SPAN, MIRROR_SPAN + 1)]
    return around, near_mirror


def phase_table(stream):
    return np.array([stream.phase_error_ui(code) for code in range(64)])


# DRIFT TRACKING

def code_step(previous, code):
    """Signed code change taken the shorter way round the circle, as the stream counts it."""
    return (code - previous + CODES // 2) % CODES - CODES // 2


def unwrapped_time(clock, slicer, position):
    """Sampling instant at an unwrapped code position, one clock period on for every whole turn."""
    turns, code = divmod(position, CODES)
    return float(clock.sample_time(slicer, code)) + turns * clock.period


def worst_offset(offsets):
    """The offset of largest magnitude, sign kept; the first of equal magnitudes."""
    offsets = list(offsets)
    if not offsets:
        raise ValueError("drift: no offsets to take the worst of")
    return max(offsets, key=abs)


def worst_start(starts, found, words):
    """Index of the slowest start; a start that never locked counts as the whole run."""
    if not starts or len(starts) != len(found):
        raise ValueError(f"drift: {len(starts)} starts and {len(found)} lock words")
    slowest = [words if word is None else word for word in found]
    return slowest.index(max(slowest))


def step_limit_ps(ui):
    """Drift that the loop follows moving one mean code step (2 UI over 64 codes) every core word, in ps a 2 GHz word."""
    return ui / CODES


def slew_limit(holds, high, steps):
    """Largest rate found held by `steps` halvings of [0, high], where a rate below a held one
    is taken as held; 0 when none holds."""
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


class DriftRun:
    """A lane that has run settle_words in ACQUIRE from start_code on PRBS7.

    track() runs a copy of it as READY does, with no quarter turn, while the data
    phase moves at a fixed rate. Every rate therefore starts from the same locked
    state with the same noise draws."""

    def __init__(self, params, start_code, settle_words, *, seed=SEED, neighbours="independent",
                 jitter_ps_rms=RJ_PS_RMS, kp=4, ki=8):
        self.stream = LaneStream(params, start_code=start_code, seed=seed, neighbours=neighbours,
                                 jitter_ps_rms=jitter_ps_rms)
        self.loop = AcquireLoop(kp=kp, ki=ki, code=start_code)
        self.generator = Prbs7()
        self.checker = Prbs7Checker()
        self.pending = [start_code] * CODE_DELAY_WORDS
        self.trims = (trimmed_code(self.stream),) * 4
        for _ in range(settle_words):
            self._word(self.loop.word)

    def _word(self, update):
        code = self.pending.pop(0)
        bits, late, early = core_word(self.stream, self.generator, code, self.trims)
        errors = self.checker.errors(bits)
        self.pending.append(update(late, early, errors))
        return errors

    def track(self, rate_ps, words):
        """Worst offset of D0 and D1 from the drifting eye centre (UI, signed), PRBS7 error bits,
        and core words run, which stop early once an offset reaches LOST_UI.
        rate_ps is in ps a 2 GHz word, positive for data arriving later."""
        if isinstance(rate_ps, bool) or not isinstance(rate_ps, (int, float)) or not math.isfinite(rate_ps):
            raise ValueError(f"drift: rate {rate_ps!r} is not a finite number")
        if isinstance(words, bool) or not isinstance(words, int) or words < 1:
            raise ValueError(f"drift: {words!r} is not a positive count of words")
        shared = {id(self.stream.channel): self.stream.channel, id(self.stream.clock): self.stream.clock}
        return copy.deepcopy(self, shared)._track(float(rate_ps), words)

    def _track(self, rate, words):
        stream, ui = self.stream, self.stream.ui
        loop_filter = self.loop.filter
        slicers = ("d0", "d1")

        # The stream counts drift from block 0, so the table is moved by the drift of the
        # first tracked block to keep the data phase continuous.
        first = len(stream.settings) - stream.latency
        stream.sample_table = stream.sample_table + rate * first
        stream.drift = rate

        code = stream.settings[first][0]
        position = code
        start = {s: stream.phase_error_ui(code, s) for s in slicers}
        origin = {s: unwrapped_time(stream.clock, s, position) for s in slicers}
        worst = worst_offset(start.values())
        block = first
        errors = 0
        for word in range(1, words + 1):
            errors += self._word(lambda late, early, _errors: loop_filter.update(late, early))

            # blocks sampled by this word
            for block in range(block + 1, len(stream.settings) - stream.latency):
                position += code_step(code, stream.settings[block][0])
                code = stream.settings[block][0]
                moved = rate * (block - first)
                for s in slicers:
                    offset = start[s] + (unwrapped_time(stream.clock, s, position) - origin[s] - moved) / ui
                    worst = worst_offset([worst, offset])

            # Stop a lost loop before its samples run past the bits the stream holds.
            if abs(worst) >= LOST_UI:
                break
        return worst, errors, word


def drift_figures(params, start_code, settle_words):
    """Tracking at the slow and fast rates each way, and the slew limit, neighbours independent."""
    run = DriftRun(params, start_code, settle_words)
    figures = {"drift_start_code": start_code, "drift_rate_slow_ps_per_word": DRIFT_SLOW_PS,
               "drift_rate_fast_ps_per_word": DRIFT_FAST_PS, "drift_words": DRIFT_WORDS}
    errors = lost = 0
    for name, rate in (("slow", DRIFT_SLOW_PS), ("fast", DRIFT_FAST_PS)):
        offsets = []
        for sign in (1, -1):
            offset, count, words = run.track(sign * rate, DRIFT_WORDS)
            offsets.append(offset)
            errors += count
            lost += words < DRIFT_WORDS
        figures[f"drift_offset_ui_{name}"] = abs(worst_offset(offsets))
    figures["drift_offset_ui"] = max(figures["drift_offset_ui_slow"], figures["drift_offset_ui_fast"])
    figures["drift_errors"] = errors
    figures["drift_lost"] = lost

    def holds(rate):
        offset, count, _ = run.track(rate, DRIFT_SEARCH_WORDS)
        return count == 0 and abs(offset) < LOST_UI

    top = step_limit_ps(params["ui_ps"])
    figures["drift_step_limit_ps_per_word"] = top
    figures["drift_slew_limit_ps_per_word"] = min(slew_limit(lambda rate: holds(sign * rate), top, DRIFT_SEARCH_STEPS)
                                                  for sign in (1, -1))
    return figures


# REPORT

def report(params):
    figures = {}
    ui = params["ui_ps"]
    threshold = params["vref_v"]

    # Lock from every start, neighbours in step
    probe = LaneStream(params, start_code=0, seed=SEED, neighbours="in_step")
    errors_by_code = phase_table(probe)
    around, near_mirror = lock_starts(probe.eye_centre_code())
    found = []
    turns = 0
    for start in around + near_mirror:
        codes, _, start_turns = run_loop(params, start, LOCK_WORDS)
        turns += start_turns
        found.append(lock_word(errors_by_code[codes], confirm=LOCK_CONFIRM_WORDS))
    figures["lock_cycles"] = worst_lock(found, LOCK_WORDS)
    figures["lock_starts"] = len(around) + len(near_mirror)
    figures["lock_words_run"] = LOCK_WORDS
    figures["lock_quarter_turns"] = turns

    # Locked dither under both rules, neighbours independent
    dither = {}
    locked = {}
    centre = LaneStream(params, start_code=0, seed=SEED).eye_centre_code()
    for rule in ("single_edge", "alexander"):
        codes, stream, _ = run_loop(params, int(round(centre)) % 64, DITHER_SETTLE_WORDS + DITHER_WORDS,
                                    rule=rule, neighbours="independent")
        codes = codes[DITHER_SETTLE_WORDS:]
        instants = {s: locked_instants(stream.clock, s, codes) for s in ("d0", "d1")}
        dither[rule] = float(np.std(instants["d0"]))
        locked[rule] = (instants, stream)
        figures[f"dither_rms_ps_{rule}"] = dither[rule]
        figures[f"dither_pp_ps_{rule}"] = float(np.ptp(instants["d0"]))
    figures["dither_ratio"] = dither["single_edge"] / dither["alexander"] if dither["alexander"] else math.inf

    # Timing budget at the locked instants of the single-edge loop
    instants, stream = locked["single_edge"]
    left, right = bathtub(params, threshold, params["tx_jitter_pp_ps"], RJ_PS_RMS)
    is_open = not math.isnan(left) and right > left
    figures["bathtub_open"] = int(is_open)
    # The clock crosstalk moves each sampling edge by up to half its peak to
    # peak, and the loop centres E, so a D to E spacing error moves D by as much.
    # Parameter sets made before either was characterised take them as 0.
    clock_jitter = params.get("clock_xtalk_pp_ps", 0.0) / 2 + params.get("clock_spacing_ps", 0.0)
    figures["clock_xtalk_pp_ps"] = params.get("clock_xtalk_pp_ps", 0.0)
    figures["clock_spacing_ps"] = params.get("clock_spacing_ps", 0.0)
    distances = []
    for slicer in ("d0", "d1"):
        record = instants[slicer] - stream.launch_ps
        excursion = float(np.max(np.abs(record - np.mean(record))))
        inl = stream.clock.inl_pp(slicer)
        figures[f"inl_pp_ps_{slicer}"] = inl
        figures[f"locked_excursion_ps_{slicer}"] = excursion
        if is_open:
            mean = float(np.mean(record))
            mean -= ui * round((mean - (left + right) / 2) / ui)
            distances.append(wall_distance(mean, left, right) - inl - excursion - clock_jitter)
            figures[f"wall_distance_ps_{slicer}"] = distances[-1]

    # A closed bathtub has no walls to measure from, so it leaves no margin.
    figures["timing_margin_ui"] = timing_margin_ui(distances, ui) if is_open else 0.0
    figures["bathtub_width_ui"] = (right - left) / ui if is_open else 0.0

    height, width = eye_height_pd(params, threshold)
    noise = params["slicer_noise_mv"] * 1e-3
    figures["eye_height_pd_mv"] = height * 1e3
    figures["eye_height_pd_noise_mv"] = (height - 2 * Q_1E15 * noise) * 1e3
    figures["eye_width_pd_ui"] = width

    # Drift tracking after lock from the worst start
    starts = around + near_mirror
    slowest = worst_start(starts, found, LOCK_WORDS)
    lock = LOCK_WORDS if found[slowest] is None else found[slowest]
    figures.update(drift_figures(params, starts[slowest], lock + DRIFT_SETTLE_WORDS))
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model.report FOLDER", file=sys.stderr)
        return 2
    try:
        params = load(Path(argv[0]) / "params.json")
    except ParamsError as error:
        print(error, file=sys.stderr)
        return 1
    started = time.process_time()
    figures = report(params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"report_cpu_s = {time.process_time() - started:.1f}")
    print(f"starts every {START_STRIDE}th code and {2 * (2 * MIRROR_SPAN + 1)} about the two mirror codes; "
          f"{LOCK_WORDS} core words a start, {DITHER_WORDS} locked words for the dither", file=sys.stderr)
    print(f"drift in ps a 2 GHz word each way, {DRIFT_WORDS} core words a rate after {DRIFT_SETTLE_WORDS} beyond the "
          f"worst lock; slew limit from {DRIFT_SEARCH_STEPS} halvings of {DRIFT_SEARCH_WORDS} core words each way",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
