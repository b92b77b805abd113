# Mirror starts on the slow parameter set

The mirror case starts five lanes at the mirror code (half a UI from the eye
centre) and two codes either side, with the neighbours in step. On the
typical parameter set the PRBS7 crossings spread over only 1.07 ps, so there
is no neutral band at the mirror and the loop walks away without help from the
mirror detector. The bench now runs the same starts on the slow set as well
(`mirror_slow`, model/params/slow.json, made from the ss characterisation) and
prints the quarter turns made in each, together with the worst lock of the
slow lanes:

| Figure | Meaning |
| --- | --- |
| `mirror_quarter_turns_typical` | quarter turns over the five typical-set lanes |
| `mirror_quarter_turns_slow` | quarter turns over the five slow-set lanes |
| `mirror_lock_cycles_slow` | worst lock of the slow-set lanes, in core words from ACQUIRE |

A slow-set lane that does not reach READY locked within 0.1 UI counts as a
failure like any other. A missing or unreadable slow set fails all five lanes
of the case.

## What the slow set gives

On the slow set the PRBS7 crossings (neighbours in step) spread over 3.78 ps
in two groups with a gap of 1.83 ps between them, so the band is about one
code wide (1.95 ps per code). The loop dithers over about four codes, which
carries it across a band that narrow.

| RTL | `mirror_quarter_turns_typical` | `mirror_quarter_turns_slow` | `mirror_lock_cycles_slow` |
| --- | --- | --- | --- |
| dd74e5b | 0 | 0 | 70 |
| loop filter with idle hold and step pipeline | 0 | 0 | 71 |

These are RTL figures from the logic bench (`signoff sim signoff/lane.toml
logic` before and after the change, slow set as written at
03:36 UTC). Every slow-set lane locked without a quarter turn, so this set does
not exercise the mirror detector either. The design review found that the same
starts need a quarter turn on a first-order channel with a 48 ps time
constant, so we made a set with that channel.

## The first-order set

`make rc-params` runs `python3 -m model.rc_params` on the slow set and writes
model/params/rc48.json. Only the pulse and crosstalk responses are replaced.
The clock delays, slicer thresholds, vref, data delay and transmit skew stay
those of the slow set, so the logic sees the ss interpolator and slicers
behind a slower channel.

- The pulse is the response of a single pole (48 ps) to an ideal one-UI step
  of 0.665 V. This is the DC swing of the slow pulse (its integral over one
  UI), so the cursor sum and the settled levels are unchanged. The slow set's
  12 ps source ramp is left out, because it adds under 1 % to the channel's
  105 ps rise.
- The pulse is delayed by 2.81 ps, so that the step reaches half swing at
  36.08 ps as in the slow set. The stream aligns its launch to the mean
  crossing anyway, so the delay moves nothing in the logic bench. It keeps the
  responses on the same time axis as the other sets.
- Each crosstalk response is a coupling time times the slope of the new
  pulse, as the far-end crosstalk of a short coupled line is. The coupling
  (0.926 ps for both neighbours) is the slow set's largest crosstalk (18.6 mV)
  over the steepest slope of its pulse. A slower channel therefore couples
  less (peak 12.8 mV). With the neighbours in step the crosstalk adds about
  1.9 ps of lead to every edge, so it hardly moves the band (the band is
  4.56 ps with or without it).

The generator refuses to write the set when the band is not wider than the
loop's dither. It prints both:

| Figure | Value |
| --- | --- |
| PRBS7 crossing spread, neighbours in step | 17.53 ps |
| Widest gap inside it (the band at the mirror) | 4.56 ps (2.34 codes) |
| Model loop dither at the eye centre, peak to peak | 2.06 ps (1.05 codes) |

The dither is taken from the model loop (model.report's run_loop, 2,400 words
after 600, 0.4 ps rms, seed 7). The RTL lanes of `mirror_rc48` dither over one
code in READY, which agrees.

## What the first-order set gives

The bench runs the mirror starts on it as `mirror_rc48` and prints
`mirror_quarter_turns_rc48` and `mirror_lock_cycles_rc48`. The case fails
when no start takes a quarter turn, and a lane fails when it locks later than
2,000 words (the lock row). The same lock row check now also
applies to `mirror` and `mirror_slow`.

| Start (mirror code 26) | 24 | 25 | 26 | 27 | 28 |
| --- | --- | --- | --- | --- | --- |
| Quarter turns | 0 | 0 | 0 | 1 | 0 |
| Lock, words from ACQUIRE | 63 | 78 | 117 | 87 | 82 |

These are RTL figures from the whole logic bench on dd74e5b with the working
tree of 04:42 UTC (`signoff sim signoff/lane.toml logic`, failures 0, lock_cycles 93,
`mirror_quarter_turns_typical` 0, `mirror_quarter_turns_slow` 0,
`mirror_lock_cycles_slow` 71, wall time 226 s of which the new case took
10 s). The start one code above the mirror code dithers between codes 26 and
27 for a whole 64-word window with PRBS7 errors, so the detector turns it by
a quarter, and it locks at code 43 right after the sixteen steps. The start at
26 stays in the band for about 35 words and then drifts down to lock at code 9
without help, as do the starts at 24 and 25, while the start at 28 walks up.
The model loop gives the same picture (one turn, from 27).

Run alone (`--runs mirror_rc48`), the case gave the same turn but locks of
63, 78, 110, 88 and 91 words. Every start locks well inside the
lock row either way. The quarter turn on a neutral band costs one 64-word
window and sixteen steps, far from the 2,000 words of the row.

## Case order

The difference between the case alone and in the whole bench came from the
testbench, not from the RTL or the seeds. cocotb starts the first case of a
simulation at 0 ps and every later case 1 ps after the last one ended.
`Bench.reset` timed restart and reset release with timers (2,000 ps and
3,000 ps) from that start. For the first case the last timer ended exactly on
a falling bench edge, and the first reset step took that same edge. A later
case ended reset 1 ps after the edge and waited a whole bench period for the
next one. The first case therefore had one core cycle less between reset
release and enable. The transmit PRBS7 generator runs from reset release, so
the lane model saw the same bits one core word later against its jitter and
noise draws, which moved the lock times by a few words.

We confirmed this on the working tree with the case alone in a one-case test
module, once as it stands and once after a 1 ps wait. The wait alone turned
the locks of the case run alone into those of the whole bench, and the
generator state of lane 2 at stream start went from 74 to 14.

| Run of `mirror_rc48` (starts 24 to 28) | Locks, words from ACQUIRE | Quarter turns |
| --- | --- | --- |
| Whole bench, before | 65, 84, 91, 89, 87 | 0, 0, 1, 1, 0 |
| Alone, before | 65, 80, 90, 88, 85 | 0, 0, 1, 1, 0 |
| Alone after a 1 ps wait, before | 65, 84, 91, 89, 87 | 0, 0, 1, 1, 0 |
| Whole bench, after | 65, 84, 91, 89, 87 | 0, 0, 1, 1, 0 |
| Alone, after | 65, 84, 91, 89, 87 | 0, 0, 1, 1, 0 |
| Alone after a 2,001 ps wait, after | 65, 84, 91, 89, 87 | 0, 0, 1, 1, 0 |

We changed the bench so that no case depends on when it starts:

- `Bench.reset` waits for a falling bench edge with clk_core low and then
  counts bench edges (four with restart high, six more to reset release)
  instead of using timers.
- The sweep tick of logic_tb.sv goes back to 0 on each restart. It used to
  carry its phase over from the last case, which moved the first sweep step
  of lanes 0 and 1 by one core cycle.
- A lane clock returning from a walk of more than 250 ps later skips whole
  periods. The return used to take a negative delay, which Icarus reads as
  unsigned, so the clock stopped. Run after `fifo_walk` in one simulation,
  `mirror_rc48` lost lane 0 (FAIL, fail code 1) and now gives the figures
  above. No case of the bench runs after `fifo_walk` today.

With the change the case's result file is identical alone and in the whole
bench, traces included. In the whole bench every case but `sixteen_lanes`
gives the same result files as before, apart from the trace of lane 1 in
`long_idle`. `sixteen_lanes` used to run first, and two of its lanes now
lock later or sooner (lane 4 from 25 to 24 words, lane 8 from 36 to 109
words). The whole bench's printed figures did not change (failures 0,
lock_cycles 338, idle figures 0, `mirror_quarter_turns_rc48` 2,
`mirror_lock_cycles_rc48` 91, `fifo_flags_other` 0, `fifo_walk_flag` 2), from
`python3 benches/logic/run.py` with SIGNOFF_DIR set, before and after.
