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

Run alone (`--runs mirror_rc48`), the case gives the same turn but locks of
63, 78, 110, 88 and 91 words. The RTL and the seeds were the same in both
runs, so the difference comes from what the cases run before it leave behind
in the simulation. We have not traced it further. Every start locks well inside the
lock row either way. The quarter turn on a neutral band costs one 64-word
window and sixteen steps, far from the 2,000 words of the row.
