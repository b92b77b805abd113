# Loop latency measured on the RTL lane

The link model closed its loop five core words after the filter, and the AMI
model seven words after sampling. The five stood for the FIFO, the gearbox,
the filter register and the interpolator retiming, and the seven came from
the plan. Neither had been measured, so we measured the lane.

## Measurement

`tests/rtl_loop.py` (`lane_loop_latency`) runs one RTL lane with the logic
bench's clocking. Each 2 GHz step hands a word over on the falling edge of
`clk_tx` and reads the code that the interpolator's retiming flops hold (see
the next section). A copy of deser4's output register launches the word on
`rx_word` 15 ps after the next rising `rx_clk` edge (see the last section).
The lane is brought to ACQUIRE with the trims overridden, kp 4 and ki 8. It
then gets idle words with a single word of eight early votes every 25 or 26
steps. Each such word moves the phase by about half a code, and idle words
hold it, so every code change belongs to one word of votes. The delay is
counted in steps from the step that writes the votes to the first step that
reads the new code. `rx_clk` was placed at 19 phases from 7 to 960 ps after
the rising edge of `clk_core`.

| RTL, counted to | delay (2 GHz steps) | core words |
|---|---|---|
| `therm` and `sign`, before the pipeline | 13 to 16 | 6.5 to 8 |
| `therm` and `sign`, with the pipeline | 15 to 18 | 7.5 to 9 |
| `therm` and `sign`, deser4's launch modelled | 16 to 19 | 8 to 9.5 |
| the interpolator's retimed code | 17 to 21 | 8.5 to 10.5 |

The spread comes from the phase of `rx_clk` against `clk_core` at the FIFO's
synchroniser, from the half of the core word that carries the votes and,
in the last row, from the time the code takes to reach the interpolator.
The test requires exactly 17 to 21 steps, so a change on either side fails
it. The last row was counted on the RTL of f660401 and again on a working
tree with the transmit FIFO and per-lane transmit clocks in progress, with
the same result.

## Interpolator retiming

`pi` does not use the code as it leaves the logic. Each of its 18 code lines
passes a C2MOS master-slave flop whose master is open while ck2 is low and
whose slave is open while ck2 is high, both clocked through two inverters
inside `pi`, so the code is taken on the rising edge of ck2. In the lane
deck this ck2 is the net that deser4's divider drives into its own output
register (the receiver's ck2 goes straight to the clock path's, which hands
it to `pi`), so the interpolator takes the code on the same rising edge that
launches `rx_word`. In the test `rx_clk` stands for ck2, and the flops are
modelled as a register that takes the code on every rising `rx_clk` edge. A
code that arrives at the edge itself waits for the next one. The flops'
own delay and the two clock inverters are left out. `retiming_model` holds
this model to a clock and code arrivals with a known answer.

The logic sets `therm` and `sign` on the rising `clk_core` edge, and they
reach `pi` after the output register's clock-to-q and the route. The SDC
budgets them as core outputs with 400 ps of the 1 ns cycle left for the die,
so the code may arrive anywhere from the edge itself to 600 ps after it.
The test runs every `rx_clk` phase at five arrivals.

| code at `pi` after the `clk_core` edge (ps) | delay (2 GHz steps) |
|---|---|
| 0 | 17 to 19 |
| 150, 300 and 450 | 17 to 20 |
| 600 | 18 to 21 |

Against the count at `therm` and `sign` the retiming adds nothing where the
ck2 edge falls between the code's arrival and the step that reads it, and
one step otherwise. A code that arrives more than 500 ps after the
`clk_core` edge can miss a ck2 edge and adds two. We also ran arrivals of
550, 650, 700, 800, 900 and 999 ps once, and each gave 21 steps as the
longest, so the longest case does not hang on the budget's exact value.

## Model and AMI model

In the link model the votes of core word k land in the filter at word k + 1
(the step register) and the code is in force `CODE_DELAY_WORDS` later, so a
vote in the second half of word k takes 2 x (CODE_DELAY_WORDS + 1) - 1 steps
and one in the first half one step more. The RTL's longest case, 21 steps,
sets `CODE_DELAY_WORDS` to 10, which gives 21 and 22 steps. The model
applies one code a core word, so it cannot give 21 steps to votes in both
halves, and we round up, because the longest case is taken (neither the
FIFO's phase nor the code's arrival is chosen) and a longer loop dithers
more. `tests/test_rtl_loop.py` requires the RTL's longest case to be one of
the model's two.

The AMI model has no deserialiser, so its `latency_words` runs from sampling
to the interpolator. It is 12 core words: one word from the slicers to
`rx_word`, as the link model's stream has it at its typical latency of two
2 GHz words, and the link model's eleven. The filter's step word is part of
the twelve, so the AMI model queues its code for eleven words.
`tests/test_ami.py` ties the default in `norvane_rx.cpp` and `norvane_rx.ami`
to `CODE_DELAY_WORDS`. The front word is not measured. It rests on the
stream's latency and not on the transistor deserialiser.

Before the retiming was counted, the same relation set `CODE_DELAY_WORDS` to
8 (17 and 18 steps, `therm` and `sign` with the pipeline) and then to 9 (19
and 20 steps, with deser4's launch), and the AMI model to 10 and 11 words.
Their figures are in the last two sections.

## Model bench with ten words

We ran `signoff sim signoff/lane.toml model --corner tt`, then ss beside it,
then ff, each with `-j 1` and a run folder of its own outside the project.
The runs were made on the working tree of this change on top of f660401,
which also held uncommitted work on the transmit path: the serialiser's
input register and clock port (`spice/tx.sp`, `ck2port`) in all three runs,
and at ff also a new launch register in the lane bench's data-path deck. At
tt and ss the bench still fed the serialiser the complement of each bit, as
the old launch flops wanted. That work reaches the model only through the
transmit part of the characterisation (driver, data delay and skew). "Before" is the model
table of the top-level README, from the sign-off run of c11642a with nine
words. Every figure is a model figure.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | limit |
|---|---|---|---|---|---|---|---|
| lock, worst of 26 starts (core words) | 72 | 1,552 | 68 | 378 | 63 | 64 | 2,000 |
| quarter turns over all starts | | 0 | | 0 | | 0 | |
| single-edge dither, rms / peak to peak (ps) | | 3.21 / 11.5 | | 3.08 / 12.2 | | 2.50 / 9.8 | |
| Alexander dither, rms / peak to peak (ps) | | 6.69 / 23.5 | | 6.66 / 23.5 | | 5.94 / 22.5 | |
| dither_ratio | 0.48 | 0.480 | 0.39 | 0.462 | 0.43 | 0.421 | 0.70 or less (stretch) |
| locked excursion, D0 / D1 (ps) | | 6.32 / 6.12 | | 6.12 / 6.17 | | 5.27 / 5.36 | |
| timing_margin_ui | 0.570 | 0.535 | 0.375 | 0.317 | 0.559 | 0.537 | 0.25 or more |
| drift errors / lost runs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 (project) |
| drift_offset_ui, slow / fast | 0.210 | 0.102 / 0.210 | 0.180 | 0.107 / 0.190 | 0.181 | 0.126 / 0.215 | |
| drift_slew_limit_ps_per_word | 0.336 | 0.351 | 0.351 | 0.351 | 0.366 | 0.351 | |
| eye_height_pd_mv | 612 | 612 | 428 | 428 | 727 | 727 | |
| interpolator INL, D0 / D1 (ps) | 1.5 / 1.1 | 1.53 / 1.12 | 2.2 / 4.4 | 2.23 / 4.38 | 3.2 / 2.9 | 3.23 / 2.89 | |
| report CPU (s) | | 37.1 | | 37.3 | | 34.3 | 120 |

The bench took 6.2, 6.1 and 6.7 CPU minutes at tt, ss and ff, of which the
characterisation took 5.6, 5.4 and 6.1. The characterisation itself moved
between the two columns, so we also ran `python3 -m model.report` with nine
words on the `params.json` of each run, which leaves the delay as the only
difference.

| figure | tt 9 words | tt 10 words | ss 9 words | ss 10 words | ff 9 words | ff 10 words |
|---|---|---|---|---|---|---|
| lock (core words) | 209 | 1,552 | 91 | 378 | 62 | 64 |
| single-edge dither, rms (ps) | 2.88 | 3.21 | 2.62 | 3.08 | 2.28 | 2.50 |
| dither_ratio | 0.470 | 0.480 | 0.428 | 0.462 | 0.436 | 0.421 |
| locked excursion, D0 (ps) | 6.22 | 6.32 | 4.13 | 6.12 | 4.54 | 5.27 |
| timing_margin_ui | 0.541 | 0.535 | 0.379 | 0.317 | 0.561 | 0.537 |
| drift_offset_ui | 0.197 | 0.210 | 0.182 | 0.190 | 0.197 | 0.215 |
| drift errors / lost runs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

Every row is still met. The extra word costs 0.006 to 0.062 UI of timing
margin, most at ss, where the locked excursion grows by 2 ps. The lock
figure moves most and comes closest to its row, although the pull-in is no
slower. At tt 24 of the 26 starts hold the band by word 228. The start at
code 60 (counted twice, round the circle and next to a mirror code) pulls in
by word 52 and then leaves the 0.1 UI band once more at word 1,551, by 0.118
UI. With ten words the locked loop's own swing reaches that band. Over words
600 to 2,500 the median start's largest phase error is 0.099 UI at tt, and
0.092 and 0.093 UI at ss and ff. The figure is therefore set by whether a
rare swing crosses 0.1 UI within the run, not by the time to pull in, and it
can move by hundreds of words between characterisations.

In the clean-clone sign-off run of commit 77e7584 (model) the lock read 228,
470 and 64 words at tt, ss and ff, with the timing margin at 0.535, 0.318
and 0.537 UI and the dither ratio at 0.48, 0.46 and 0.43.

`python3 -m model.report` on two further sets shows the same.

| figure | typical set, 9 words | typical set, 10 words | hand-made case, 10 words |
|---|---|---|---|
| lock (core words) | 94 | 160 | 2,500 (not locked) |
| dither_ratio | 0.485 | 0.483 | 0.484 |
| timing_margin_ui | 0.538 | 0.495 | 0.562 |
| drift_offset_ui | 0.178 | 0.237 | 0.195 |

The typical set is `model/params/typical.json`, and the hand-made case is
`tests/cases/model/typical.json` (8 and 9 words in the last section). On the
hand-made case several starts never hold the band for 500 words, so the
figure would miss its row of 2,000. A scratch copy of the loop that applies
the code every 2 GHz word, at exactly the RTL's 21 steps instead of the
rounded 21 and 22, also left starts unlocked on that case, so the rounding
is not the cause. The model tests that asked the locked loop to stay within
0.1 UI on the hand-made case (`tests/test_model_report.py`,
`tests/test_model_drift.py`) now judge pull-in and the zero-drift offset
within 0.15 UI. The lock row itself keeps its definition.

## Model figures with eight words

`python3 -m model.report` on two folders. The ss folder holds the
`characterisation.json` and `clock_delays.csv` of a development run of the
model bench at ss (the `signoff sim signoff/lane.toml model --corner ss` run of
dd74e5b, copied to a scratch folder and built there). The tt folder is the hand-made
characterisation in `tests/cases/model/characterisation`, which has no
simulation behind it. "Before" is the model at commit dd74e5b (no idle hold,
no step register, five words). "Hold and register" adds the idle hold and the
step register but keeps five words. "After" adds eight words. All are model
figures.

| figure | ss before | ss hold and register | ss after | tt before | tt after | limit |
|---|---|---|---|---|---|---|
| lock_cycles (core words) | 64 | 65 | 70 | 56 | 70 | 2,000 |
| quarter turns over all starts | 0 | 0 | 0 | 0 | 0 | |
| single-edge dither, rms (ps) | 0.74 | 1.01 | 1.75 | 1.41 | 2.67 | |
| dither_ratio | 0.259 | 0.277 | 0.315 | 0.477 | 0.492 | 0.70 or less (stretch) |
| timing_margin_ui | 0.402 | 0.402 | 0.334 | 0.696 | 0.632 | 0.25 or more |
| drift_offset_ui | 0.142 | 0.150 | 0.182 | 0.106 | 0.170 | |
| drift errors / lost runs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | |

Most of the change comes from the longer delay, not from the hold or the
step register. The locked dither roughly doubles and the timing margin loses
0.07 UI at ss, and every figure still meets its row.

## Deserialiser launch in the bench

Both benches first wrote `rx_word` straight onto the port at the falling
`clk_tx` edge, at any phase of `rx_clk`. The deserialiser cannot do that. It
launches each word on a rising edge of its own receive clock, so a word
handed over just after one edge goes out on the next. When the gearbox moved
its port flops to the falling edge (rx-word-capture-edge.md), a word written
less than 250 ps ahead of a rising edge missed them, and the bench then
measured a latency that depended on that edge. Both benches now launch the
word from a copy of deser4's output register, 15 ps after the rising edge.

With that register the RTL gives 16 to 19 steps, both before and after the
gearbox change, so the earlier count left out up to one step of the
deserialiser. We raised `CODE_DELAY_WORDS` to 9, which gives 19 and 20 steps
(the RTL's longest rounded up to a whole word), and the AMI model's
`latency_words` to 11. The test now takes the RTL's longest case to be one
of the model's two.

Model figures from `python3 -m model.report` on the hand-made
characterisation `tests/cases/model/typical.json` (one scratch folder for each
delay):

| figure | 8 words | 9 words |
|---|---|---|
| lock_cycles (core words) | 57 | 249 |
| dither_ratio | 0.474 | 0.487 |
| single-edge dither, rms (ps) | 2.53 | 2.89 |
| timing_margin_ui | 0.605 | 0.605 |
| drift_offset_ui | 0.156 | 0.172 |

The lock count is the first word after which the phase error stays within
0.1 UI to the end of the 2,500-word run. With nine words the starts at codes
17, 50 and 51 still leave that band now and then until word 209 to 248, by
0.112 UI at most after word 200. The extra word of delay widens the
excursions of the loop once it has pulled in. The worst start still locks far
inside the 2,000 words allowed.

