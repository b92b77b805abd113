# Link model

The model predicts what the transistor lane would do over far more bits than
ngspice can afford. It superposes the victim's pulse response and the two
neighbours' far-end crosstalk at the slicer input, samples that waveform at the
instants the characterised clock delays give for each interpolator code, and
closes the phase loop with the RTL's own integer arithmetic. Every figure it
prints is a model figure.

## Parameters

`python3 -m model.build FOLDER` reads the lane bench's `characterisation.json`
and `clock_delays.csv` from FOLDER and runs its own ngspice `.ac` of the
channel (`build/channel/trace3.sp` with the corner's rscale and cscale, a
150 fF pad times cscale at each of the six ends). The admittance matrix of
that six-port is written as `FOLDER/channel.s6p` and read back with
scikit-rf. The driver is a Thevenin source with the mean of the characterised
pull-up and pull-down resistances, and the neighbours' near ends sit behind
the same resistance while every far end is open. The pulse and crosstalk
responses are the inverse FFT of those transfers times a one-UI trapezoid of
full swing. The result is `FOLDER/params.json`.

| key | meaning |
|---|---|
| `generator` | the tool that made the file |
| `ui_ps`, `step_ps` | unit interval, and the sample step of every response |
| `vdd_v`, `vref_v` | swing of the line and slicer reference |
| `pulse_v` | victim pulse at the slicer input, t = 0 at the start of the source ramp |
| `crosstalk_v.aggr1`, `crosstalk_v.aggr3` | far-end crosstalk of each neighbour on the same axis |
| `data_delay_ps` | reference edge to the mean PRBS7 crossing at the slicer input |
| `clock_delays_ps.d0` ... `e1` | reference edge to each slicer's clock edge, 64 codes |
| `sampling_offset_ps` | slicer sampling instant after its clock edge |
| `slicer_threshold_mv` | threshold above vref by trim code, interpolated between the codes given |
| `slicer_noise_mv` | input-referred rms noise |
| `tx_jitter_pp_ps` | transmit DCD and jitter, taken as peak distortion |
| `tx_dcd_ps` | transmit duty-cycle error: boundaries before even bits come half of it late, before odd bits half early |
| `vote_lag_cycles` | 8 GHz cycles by which the votes trail the data |

Three values are estimates until the lane bench measures them, and the file
says so in `driver_edge_source`, `tx_jitter_source` and `tx_dcd_source`: the
driver's 10-90 % edge at the pad (12 ps when the characterisation has none),
the transmit jitter (3.1 ps, 0.05 UI) and the duty-cycle error (0 unless the
characterisation gives `tx_dcd_ps`). A trim code whose slicer read 1 over the
whole threshold search (`slicer_threshold_below_mv`) takes the bottom of the
search as its threshold, and `slicer_threshold_below_search` lists it.

`make model-params` builds from a copy of a characterisation
(`MODEL_CHARACTERISATION`, by default the `model` bench's tt run folder) and
writes `model/params/$(MODEL_PARAMS).json` (`typical` by default) for the
logic bench. Each set says in `made_by` how it was made: the make command
with the characterisation's folder relative to the project root, or, with
`--run`, the command and the run that characterised it. The build fails when
the folder lies outside the project and no run is named, when the run names
a machine path, and when the folder's `characterisation.json` is missing,
garbled or differs from the copy. `typical.json` comes from a development
tt run of the `model` bench committed with 235af29, and `slow.json` from a
development ss run of it at commit dd74e5b. `make rc-params` writes
`rc48.json` from `slow.json` with the channel's pulse and crosstalk replaced
by those of a first-order 48 ps channel (`model/rc_params.py`), the set
whose mirror phase has a neutral band wider than the loop's dither. Both
generators write the paths they name relative to the project root.

## Lane stream

`model.stream.LaneStream` gives the logic one 2 GHz deserialiser word per
`step()`, in deser4's word map. Each slicer decides against vref plus its trim
threshold, its offset and a seeded Gaussian noise draw, and each sampling
instant carries seeded Gaussian jitter. With `cal` set the input is vref, so
only the trim, offset and noise decide. The word comes out a fixed number of
words late (`latency`), sampled with the code, trims and cal that were in force
when it was taken. Bits before the first word are the idle low line.

The neighbours send PRBS9 and PRBS11 (`independent`) or the victim's own bits
(`in_step`). A positive `drift_ps_per_word` delays the data by that much more
every 2 GHz word. `eye_centre_code()` is the fractional code at which D0
samples the middle of the widest gap between the PRBS7 crossings at vref.

## Loop

`model.loop.LoopFilter` holds the 22-bit phase accumulator and the saturating
24-bit integral, and `update(late, early)` returns the code. As in the RTL, a
word's proportional and integral steps are held for one word and applied at
the next update, so the code returned reflects the words before this one. A
word with no vote (no late and no early vote) holds no step, so it moves
neither the phase nor the integral, while a word with equal votes adds the
integral. `load(code)` and `quarter_step()` drop a held step. Gains outside
the register range are clamped to kp 4..12 and ki 8..12, and a sum above 16
takes ki down first (not below 8), then kp. `MirrorDetector` and
`AcquireLoop` add the quarter turn of ACQUIRE. The detector counts a window's
last word in its error and vote counts and measures the code distance after
each word's update.

## Report

`python3 -m model.report FOLDER` prints `name = number` lines:

| figure | definition |
|---|---|
| `lock_cycles` | worst over the starts of the first core word after which D0 stays within 0.1 UI of the eye centre (modulo one UI), neighbours in step, 0.4 ps rms jitter |
| `dither_ratio` | rms of the locked D0 instant under the single-edge rule over that under the Alexander rule, PRBS7, kp 4, ki 8 |
| `timing_margin_ui` | twice the smaller of the D0 and D1 distances from the mean locked instant to the nearer wall of the 1e-15 bathtub, each less the slicer's peak-to-peak INL and its largest locked excursion |
| `eye_height_pd_mv` | peak-distortion vertical opening at the best phase, ISI and both neighbours' crosstalk |
| `drift_errors`, `drift_lost` | PRBS7 error bits, and runs with a sampling instant 0.5 UI or more from the moving eye centre, while the locked loop (READY, no quarter turn) tracks a phase drift of 0.02 and 0.25 ps a 2 GHz word each way for 600 core words, from the slowest lock start |
| `drift_offset_ui` | worst distance of the D0 instant from the moving eye centre over those runs |
| `drift_slew_limit_ps_per_word` | largest drift that the loop still holds with no error, from six halvings between zero and one code step a core word (the ceiling, `drift_step_limit_ps_per_word`) |

The bathtub takes ISI and crosstalk as peak distortion at vref, moves each wall
in by half the transmit jitter and by 7.94 times 0.4 ps of random jitter. The
code the filter returns is in force ten core words later
(`CODE_DELAY_WORDS`). With the filter's step word this is the RTL lane's
longest delay from the deserialiser's launch of the votes to the new code in
the interpolator's retiming flops, 10.5 core words, rounded up to 11, which
`tests/test_rtl_loop.py` measures (see `doc/notes/loop-latency-from-rtl.md`).

To stay within two CPU minutes a corner, lock starts at every fourth code
(16 starts) and at the two mirror codes and two codes either side of each
(10 starts), for 2,500 core words each. A start counts as locked only with at
least 500 words of lock after its lock word. The dither runs 2,400 locked
words after 600 words of settling. These counts are printed with the figures.

`python3 -m model.eye FOLDER` rebuilds the transistor run's slicer input from
exactly the bits in `lane_run.json`, each line from its own first-bit time.
It finds the bit boundaries from the circular mean of the vref crossings over
the compared bits and measures the eye as `measure::eye_at` of the lane bench
does: phases from half a UI before each bit to half a UI after it, the centre
in the middle of the longest run open at vref, the height the largest opening
within half a UI of the centre and the width that run. It prints
`model_eye_height_mv`, `model_eye_width_ui` and `model_eye_err_pct`.

`python3 scripts/plot_model.py FOLDER OUT.png` draws the model eye over 1,016
bits of PRBS7 with PRBS9 and PRBS11 neighbours beside the peak-distortion
curves and the 1e-15 walls.

## Results at tt

The loop figures in this section and the next were made before the idle
hold, the step register and the longer delay (eight, then nine, now ten
words). The loop figures since then are in
`doc/notes/loop-latency-from-rtl.md`, and the sign-off run's figures at every
corner in the top-level README.

These come from the `characterisation.json`, `clock_delays.csv` and
`lane_run.json` that a development run of the lane bench wrote
(`tclsh benches/lane.tcl placed` at tt, code 34 placed from the measured
delays, every trim at 32, not a sign-off run). The three files were copied to
a scratch folder and built, reported and compared with the commands above.
Code 0 of the slicer trim read 1 over the whole threshold search, so it takes
the bottom of the search (-350 mV).

| figure | tt | limit |
|---|---|---|
| lock_cycles (core words, worst of 26 starts) | 53 | 2,000 |
| quarter turns over all starts | 0 | |
| timing_margin_ui | 0.66 | 0.25 or more |
| D0 / D1 interpolator INL, peak to peak (ps) | 1.85 / 2.05 | |
| locked dither, single-edge / Alexander, rms (ps) | 1.64 / 3.12 | |
| dither_ratio | 0.53 | 0.70 or less (stretch) |
| eye_height_pd_mv | 612 | |
| model eye over the 136 compared bits (mV) | 596.3 | |
| transistor eye over the same bits (mV) | 595.5 | |
| model_eye_err_pct | 0.14 | 20 or less |
| report CPU (s) | 33 | 120 |

The model eye is 0.97 UI wide against 0.875 UI for the transistors. With
both neighbours held quiet the model eye is 643 mV high, so crosstalk takes
about 47 mV off it. The dither ratio moves by a few hundredths between seeds
(0.50 from a copy of the same characterisation whose data delay differed by
0.1 fs), because 2,400 locked words are a short record.

## Results on the hand-made characterisation

These come from `tests/cases/model/characterisation` (tt figures of the
README, no simulation behind them) and a second copy with ss passives
(rscale and cscale 1.15, 44 ohm driver, 0.665 V), built and reported with
the commands above. They only show that the chain runs; no corner has a real
characterisation yet.

| figure | tt | ss copy |
|---|---|---|
| lock_cycles (core words) | 56 | 53 |
| quarter turns over all starts | 0 | 0 |
| dither_ratio | 0.48 | 0.35 |
| timing_margin_ui | 0.70 | 0.64 |
| eye_height_pd_mv | 619 | 451 |
| report CPU (s) | 30 | 31 |

On the hand-made `lane_run.json` (PRBS7 with PRBS9 and PRBS11 neighbours, 136
compared bits, with the README's tt transistor eye of 583 mV typed in) the tt
model eye is 629 mV high and 0.95 UI wide, 7.9 % above that figure. The model
crossings at vref spread over less than 1 ps, while the transistor eye is
0.83 UI wide. The difference points to timing spread in the transistor lane
(serialiser and driver) that the linear model carries only through
`tx_jitter_pp_ps` and `tx_dcd_ps`.
