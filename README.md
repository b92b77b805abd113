# norvane

norvane is a 16 Gb/s single-ended die-to-die transmit and receive lane for
chiplets on a silicon interposer, designed in the ASAP7 predictive FinFET kit
at 0.7 V. A quadrature 8 GHz clock pair is forwarded beside sixteen data lanes,
and each lane places its own half-rate sampling clocks with a 64-code
current-steering interpolator steered by a bang-bang loop. Its phase detector
uses a single edge: late votes come only from rising data transitions and
early votes only from falling ones, which halves the detector's activity and
the dither it causes. The design is pre-layout: every block is an xschem
schematic simulated in ngspice, and nothing analog is drawn.

The datasheet, with ports, registers and every row of the specification, is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 16b @1 GHz   8b @2 GHz        8 Gb/s x2            16 Gb/s                              slicer input
 logic ---> ser4 x2 ---------> ser2 -----> txdrv --> bump -- 3 mm trace (+2 neighbours) -- bump --+
             ^ ck2 (to logic)   ^ ck8                                                       rxfe |
             +-- txdiv <--------+                                 vref ---------+               |
                                                                                v               v
 cki,ckq 8 GHz -> txdrv -> bump -- trace -- bump -> ckrx x2 -> ckdist -> pi (64 codes) -> ckbuf -> slicer x4
                                                       16 taps    ^ code (therm, sign)    |  D0 E0 D1 E1
 logic <--- 2 GHz: data, late, early <--- deser4 <--- sepd x2 <--------------------------+
```

## Results

Every figure below comes from the `signoff run signoff/lane.toml` that
`.ci/run` made on a clean clone of commit 22e968b with an empty HOME, which
ended in SIGNOFF FAIL (the driver slice fault, see Run cost). The lane, interpolator, spacing, slicer and
phase-detector figures are schematic (transistor) figures from ngspice 45 on
the ASAP7 models. The model figures come from the Python link model built
inside the `model` bench from that corner's transistor characterisation, and
the logic figures from the RTL in Icarus around the model. The lane compares
136 bits, so zero errors says nothing about a low error rate, and every model
rate is an estimate with the noise and jitter named beside it.

### The lane (bench `lane`, schematic)

The transistor lane runs at the interpolator code and slicer trims that one
lane of the RTL reached when it was trained on that corner's model from the
mirror phase. The data lane's neighbours carry PRBS9 and PRBS11 through their
own drivers. The two clock lanes now share one coupled trace with a switching
data lane outside each, PRBS9 beside CKI and PRBS11 beside CKQ, and those
neighbours switch for the whole lane run (`doc/notes/clock-crosstalk.md`).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared | 136 | 136 | 136 | 127 or more |
| eye height at the slicer input (mV) | 640.0 | 425.4 | 731.4 | 120 at ss |
| eye width at the slicer input (UI) | 0.906 | 0.797 | 0.938 | 0.55 at ss |
| energy, clock lanes shared over 16 (pJ/bit) | 0.2345 | 0.197 | 0.281 | 0.8 at tt |
| model eye height against the transistor eye (%) | 2.36 | 1.08 | 0.63 | 20 |
| IBIS eye height against the transistor eye (%) | 2.78 | 1.53 | 0.87 | 20 |
| AMI eye height at its own settled phase against the transistor eye (%) | 10.76 | 5.68 | 2.11 | 20 |
| data slicer sampling instant against the eye centre, worse slicer (UI) | 0.038 | -0.078 | -0.056 | within 0.094 (project) |
| edge clocks: code that places them on the median crossing / offset from the lane's code (codes) | 10 / 2 | 12 / -2 | 32 / -3 | |
| crosstalk on the slicer clocks from the clock lanes' neighbours, worst clock, peak to peak (ps) | 2.29 | 4.16 | 1.40 | |
| transmit word change after the clk_tx port edge, less the SDC's latest (ps) | 2.44 | 3.41 | 2.01 | 0 to 10 (project) |
| code the RTL reached / trims D0, E0, D1, E1 | 12 / 31 31 31 31 | 42 / 31 31 31 31 | 29 / 31 31 31 31 | |
| code offset from the code placed by the delays (codes, modulo 32) | 2 | -1 | -2 | |
| late minus early votes over the compared bits | 33 | -11 | -32 | |
| rise and fall skew of the data at the slicer input (ps) | -0.81 | -1.51 | -0.87 | |
| CPU seconds a simulated bit, whole lane deck | 3.49 | 3.32 | 3.95 | 3 (target) |
| characterisation, CPU minutes | 7.47 | 7.66 | 7.99 | 10 (target) |

Energy by supply at tt (pJ/bit): driver 0.091, receiver (rxfe, slicers,
phase detectors, deserialiser) 0.016, interpolator and bias 0.041, clock
buffers 0.029, serialiser with its input register, divider and clock port
0.004, forwarded-clock drivers 0.021 and clock receivers with their
sixteen-lane distribution 0.031, both over 16 lanes. The flops that stand in
for the logic's output register, the data lane's neighbour drivers and the
clock lanes' neighbour drivers (on their own `vdd_aggr`) are not counted.
The stand-in flops are clocked from `ck2tx` through an ideal delay, so that
the word changes at the latest instant the SDC allows (400 ps after the port
edge).

The worse data slicer samples 2.4 ps after the transistor eye centre at tt,
4.9 ps ahead of it at ss and 3.5 ps ahead of it at ff. The edge row gives the code at which
the edge slicers would sample the median crossing of the compared bits. At
tt the edge clocks sit 3.0 ps after that crossing, two codes from it, at
ss 4.2 ps and at ff 4.5 ps ahead of it, two and three codes the other way. The crosstalk row is taken
in the characterisation's sweep deck at code 0, where each mixer takes one
clock lane alone, over a 64 UI window against quiet reference edges. The
lane deck runs with the clock lanes' neighbours switching but does not
measure the crosstalk at the lane's own code. `doc/datasheet_eye_ss.png`
shows the slicer-input eye at ss over exactly the compared bits of the
sign-off run of 22e968b (`make eye` redraws a tt one from `make lane`). The older plots `doc/eye_tt.png` and
`doc/eye_ss.png` are from the run of 5270f56, before the clock distribution
and the serialiser change.

### The link model (bench `model`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| timing margin at an estimated 1e-15, 0.4 ps rms random jitter (UI) | 0.263 | -0.043 (missed) | 0.318 | 0.25 or more |
| lock, worst of 26 starts (word clocks) | 2500 (missed) | 2500 (missed) | 2500 (missed) | 2000 |
| locked dither, single-edge over Alexander rule | 0.49 | 0.48 | 0.44 | 0.70 (stretch) |
| drift tracking, 0.02 and 0.25 ps a word each way: errors / lost runs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 (project) |
| drift tracking, worst offset from the moving centre (UI) | 0.237 | 0.248 | 0.201 | |
| largest drift the loop holds (ps a 2 GHz word) | 0.351 | 0.336 | 0.366 | |
| peak-distortion eye height (mV) | 612 | 428 | 727 | |
| interpolator INL, peak to peak, D0 / D1 (ps) | 2.1 / 1.9 | 2.5 / 5.4 | 3.4 / 3.4 | |
| clock crosstalk taken into the margin, peak to peak (ps) | 2.29 | 4.16 | 1.40 | |
| slicer clock spacing error taken into the margin (ps) | 6.76 | 8.23 | 5.27 | |
| planted driver slice slip (`tests/faults/driver_slice.patch`), timing margin (UI) | 0.261 | -0.155 | 0.363 | not judged, the clean ss margin already misses (pending) |

The margin now takes two more terms off the distance from the locked
sampling instant to the nearer bathtub wall: half the clock crosstalk that
the characterisation measured (`clock_xtalk_pp_ps`) and the worst spacing
error of the slicer clocks under mismatch (`clock_spacing_ps`). The model
reads the second from `model/params/interp_spacing.json`, which holds the
worst figures of the `spacing` bench below. Two rows are missed, and both are listed in
`signoff/pending`:
- The timing margin at ss is -0.043 UI against 0.25. With both new terms the
  D1 wall distance goes negative (-1.35 ps). Before them it was 0.318 UI at
  ss in the sign-off run of d9288f6. No attempt on the margin itself has
  been made, because it follows the spacing row.
- Lock takes the whole run (2,500 word clocks) at every corner against
  2,000. CKI and CKQ now share one coupled trace, so each clock picks up
  part of the other, and D and E move by about +-0.9 ps at tt and +-1.2 ps
  at ss in a 32-code pattern. The locked loop's dither already reached the
  0.1 UI lock band, and with the new delay tables some starts leave it late
  in their runs. With the delay tables of the quiet-neighbour path the same
  model locked in 228 and 470 words at tt and ss (`doc/notes/clock-crosstalk.md`).
  A shield or a wider space between the two clocks, a quadrature trim and a
  lower proportional gain have not been tried.

The datasheet's Timing budget table (under Specification) gives every term
of the margin at each corner. The lock starts are every fourth code round the
circle and five codes about each of the two mirror codes, with the neighbours
on the victim's PRBS7 in step and 0.4 ps rms jitter, 2,500 words each. The
model takes the rise and fall skew of the transistor data path from the
characterisation: the bathtub loses half of it at each wall, and inside a
band as wide as the skew both detector rules balance their votes and both
loops stop. With the earlier serialiser the skew was -3.6 to -8.0 ps and the
dither ratio missed its stretch row at tt and ss; the serialiser's mux now
balances its edges with mixed threshold flavours (`doc/notes/ser2-skew.md`).
Transmit jitter (3.1 ps) and slicer noise (1 mV rms) are estimates the model
states in its parameters, not simulated. The model applies a code ten words
after the votes that made it, which is the RTL's longest loop counted to the
code that `pi` has retimed (`doc/notes/loop-latency-from-rtl.md`). The
driver slice fault's figures come from that fault's own model runs in the
same sign-off run.

### The logic (benches `logic` and `reset`)

| figure | value | limit |
|---|---|---|
| failed lanes and cases | 0 | 0 |
| lock, worst lane, judged against the model's eye centre (word clocks) | 338 | 2000 |
| lanes flagged for a trim beyond range | 1 | 1 or more |
| outputs X or Z after reset | 0 of 1186 | 0 |
| words delivered shifted, quarter turns and PRBS7 errors after 5,000 constant words in READY, sixteen lanes | 0, 0, 0 | 0 each (project) |
| quarter turns at the mirror starts on the typical, slow and first-order sets | 0, 0, 2 | 1 or more on the first-order set (project) |
| lock, worst mirror start on the first-order set (word clocks) | 91 | 2000 |
| changes of the lag from sent to delivered words, sixteen lanes / lag (words) | 0 / 11 to 13 | |
| lanes whose FIFO flag set in the walk case / flags set in every other case | 2 / 0 | 1 or more / 0 (project) |
| planted loop sign slip (`tests/faults/loop_sign.patch`) | caught by logic_bench (73 failures) | |

The logic bench brings up sixteen lanes from sixteen codes round the circle
with offsets on all four slicers, one of them beyond the trim range, on the
typical parameters in `model/params/typical.json` (made by `make
model-params` from the tt `model` bench run). It then runs its cases: vref low
enough that the detector is silent at the mirror phase, starts at the mirror
phase with the neighbours in step, the marker in READY with 12 mV on the edge
slicers, all 16 word offsets, a slow drift, and 5,000 constant words in READY
on all sixteen lanes (2,500 zeros, then 2,500 ones) before PRBS7 returns.
Traffic in READY is PRBS7 with idle runs of 1, 16 and 128 constant words,
and every delivered word is compared with the word sent at the lane's own
word lag, so a lane that slips a bit is seen although a self-synchronising
PRBS7 checker would pass it. The mirror starts run on three parameter sets:
the typical set, the slow set (`model/params/slow.json`, `make model-params
MODEL_PARAMS=slow` from the ss `model` bench) and a set whose channel is a
first-order 48 ps pole (`model/params/rc48.json`, `make rc-params`), the only
one of the three with a neutral band at the mirror phase wider than the
loop's dither. The bench prints the quarter turns made on each. Every lane's
clk_tx and rx_clk run at their own phase against clk_core, spread over the
period, and lanes 0 and 1 sweep both clocks 249 ps either way in every case.
Each lane's model takes the code as `pi` holds it: the logic's therm and sign
lines 600 ps after the core edge (the latest the SDC allows), retimed on the
lane's receive word clock. A further case walks two lanes' clocks past the
FIFOs' slack until their flags set, and the bench reads STATUS at the end of
every lane's script.

### Interpolator (bench `interp`, schematic, all 64 codes at 8 GHz)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step (ps) | 2.22 | 2.22 | 2.61 | 4.5 |
| smallest step (ps) | 1.73 | 1.66 | 1.42 | 0 or more |
| codes measured | 64 | 64 | 64 | 64 |
| glitch edges across 15-16, 31-32, 47-48, 63-0 | 0 | 0 | 0 | 0 |
| largest step, wire loads doubled (ps) | 2.11 | 2.51 | 2.60 | 4.5 (stretch) |
| ckbuf margin, worst-code swing over toggle threshold | 32.0 | 6.74 | 64.2 | 2 or more (project) |
| worst-code mixer swing (mV) | 140 | 91 | 211 | |
| mixer output time constant (ps) | 47.3 | 61.8 | 36.2 | 23 at ff |
| slicer clock duty over every code (%) | 48.3 to 49.0 | 48.9 to 50.2 | 48.4 to 49.1 | |
| pi, pibias and ckbuf energy (pJ/bit) | 0.075 | 0.055 | 0.101 | |
| planted unit on the complement of its line (`tests/faults/interp_therm.patch`), smallest step (ps) | -2.29 | -2.03 | -2.41 | caught |

The bench drives the two clock distributions (`ckdist`) from its sources,
with pi on the farthest taps and the equivalent inputs of the other fifteen
lanes on the rest, as the lane does. Each equivalent input now follows the
corner (2.75, 3.13 and 3.69 fF at ss, tt and ff, the gate charge of pi's
clock input measured at each corner), where every corner used the ff value
before. Each distribution is trimmed to what drives the farthest tap
(`doc/notes/interp-bench-cost.md`). The fault row comes from the fault's own
interp runs in the same sign-off run.

### Phase detectors and deserialiser (bench `rxdig`, schematic)

The bench now clocks sepd and deser4 as the lane does, through ckbuf's own
drivers (dclkd0, dclke0, dclkd1, dclke1), with the slicer outputs timed from
ckbuf's slicer clocks, so the skew between the two sets of clocks is in every
slack. Slacks are less the flop's own setup or hold time, taken in the same
bench. A negative skew means the detector clock rises first.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| wrong outputs over the run | 0 | 0 | 0 | |
| slicer output setup slack at sepd's sampling edges (ps) | 36.5 | 29.6 | 40.3 | 0 or more (project) |
| slicer output hold slack at sepd's sampling edges (ps) | 14.7 | 15.1 | 12.6 | 0 or more (project) |
| vote setup slack at deser4's sampling edge (ps) | 57.8 | 43.9 | 65.9 | 0 or more (project) |
| vote hold slack at deser4's sampling edge (ps) | 47.5 | 52.8 | 42.3 | 0 or more (project) |
| ck2 lead over the next shift of deser4's ckdb register (ps) | 35.9 | 25.8 | 40.1 | 0 or more (project) |
| ckdb taps settled before ck2 (ps) | 69.0 | 68.4 | 68.3 | 0 or more (project) |
| skew of dclkd0, dclke0, dclkd1, dclke1 against their slicer clocks (ps) | -2.40, -1.85, 2.80, -1.85 | -3.31, -2.56, 3.77, -2.56 | -1.92, -1.48, 2.33, -1.49 | |

The smallest slack at sepd is the hold of en, because dclke* rises 1.5 to
2.6 ps before clke*. The path 0 votes are timed at the falling edge of dclkd1
that closes their latches (`doc/notes/sepd-timing.md`,
`doc/notes/deser4-design.md`).
### Serialiser input window (bench `serial`, schematic)

The serialiser takes `tx_word` in an input register on ck2's rising edge. The
bench sweeps the word change against ck2 and finds the earliest and latest
change at which 64 PRBS7 words are serialised whole, at 3 ps resolution, then
counts that window from the `ck2tx` port and compares it with the SDC's
budget for `tx_word` (20 to 400 ps after the port's rising edge).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| window from ck2's rising edge at the register (ps) | 2.0 to 484.8 | 2.5 to 479.7 | 2.7 to 486.6 | |
| ck2 to the `ck2tx` port (ps) | 33.3 | 46.6 | 24.9 | |
| smaller margin to the SDC's budget (ps) | 51.1 | 33.2 | 42.1 | 10 or more (project) |
| CPU seconds | 234 | 230 | 228 | 300 or less (aim) |


### Slicer clock spacing (bench `spacing`, schematic)

D and E come from separate mixers and separate ckbuf chains, and the loop
centres E on the data crossings, so an error in the D to E spacing moves the
D sampling instant by as much. The bench takes the last stage of both clock
distributions, `pibias`, `pi` and `ckbuf` with the interp bench's clock
loads, and draws a threshold shift for every device of them (30 mV over the
square root of its fins) from 16 fixed mismatch seeds, beside a nominal
deck. At each of codes 15, 16, 40 and 56 it times the rising crossings at
ckbuf's slicer outputs, D0 to E0 against a quarter period (31.25 ps) and D0
to D1 against half a period (62.5 ps), and reports the largest error.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| nominal D0 to E0, worst code (ps) | 31.41 | 31.55 | 31.35 | |
| nominal D0 to D1, worst code (ps) | 62.19 | 61.81 | 62.33 | |
| worst D0 to E0 error over the seeds (ps) | 6.26 | 6.66 | 4.89 | |
| worst D0 to D1 error over the seeds (ps) | 6.76 | 8.23 | 5.26 | |
| sigma over the seeds, D0 to E0 / D0 to D1 (ps) | 2.49 / 2.78 | 3.12 / 3.35 | 2.06 / 2.04 | |
| worst spacing error (ps) | 6.76 (missed) | 8.23 (missed) | 5.26 (missed) | 1.95 (project) |
| worst error less the committed figure the model reads (ps) | 0.000 | -0.001 | -0.009 | -0.01 to 0 (project) |
| CPU seconds | 337 | 299 | 446 | |

The 1.95 ps row (one code step) is missed at every corner by a factor of 3
to 4 and is listed in `signoff/pending`. Most of the spread is the input
offset of ckbuf's CML pairs, which the mixer output, crossing at about
7 mV/ps, turns into several ps of opposite shift on clkd0 and clkd1. The
nominal design adds little. Three attempts on the cells at tt are not yet
in the design. The best of them, an offset loop in ckbuf with wider
inverters, read 3.00 ps. The causes and attempts are in `doc/notes/interp-spacing.md` and
`doc/notes/interp-spacing-attempts.md`.

### Slicer offset after trim (bench `slicer`, schematic)

ASAP7 has no mismatch models, so the bench draws a threshold shift for every
device of one slicer (`delvtrand`, 30 mV over the square root of its fins,
from 32 fixed seeds) and places it where D0 sits in the lane, on the lane's
vref network (a vdd/2 source behind 1 kohm and 1 pF) with E0, D1 and E1 on
the same input and vref, each on its own clock, at code 32. It clocks the
slicer at 8 GHz and trims each seed with the RTL's search (64 samples a
trial, a one kept when more than 32 read one, the extra trial at the code
above). The thresholds at each trial code are transistor figures, and the
64 samples are drawn from them with the model's 1 mV rms noise estimate,
because the transient has no noise. Each seed then ends with a cal check:
with `cal` set and the pad toggling PRBS7, the slicer must read at the kept
code as the data-mode search did at vref, 1 one code below and 0 one code
above. `doc/slicer_offsets.png` shows the tt run.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| worst residual offset after trim (mV) | 4.25 | 4.75 | 3.25 | 12 |
| seeds whose cal check disagrees with the data-mode search | 0 | 0 | 2 (missed) | 0 (project) |
| CPU seconds a seed | 15.7 | 12.9 | 15.1 | 20 (target) |

At ff two seeds, whose data-mode threshold at the kept code lies 0 to 0.5 mV
above vref, read 1 there with `cal` set. Both read correctly one code either
side, so calibration could keep the code next to the search's, at most one
trim step (5 to 6 mV) off. The cause is not isolated, and the row
`slicer_cal_agree` is listed in `signoff/pending`
(`doc/notes/slicer-cal-data-offset.md`). The note on the mismatch bench gives
the offsets before trim and the trim range.

### Driver (from the lane bench's characterisation)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| output impedance, pull-up / pull-down (ohm) | 33.6 / 34.6 | 44.4 / 43.9 | 26.8 / 28.1 | 50 at ss |

The channel is our own coupled RLGC model (12 sections of 0.25 mm) fitted to
2.5 dB of |S21| at 8 GHz at typical; `doc/channel.png` shows its loss and
crosstalk, and `tests/test_channel.py` holds its transient pulse against an
inverse FFT of its ngspice S21. The clock lanes and their two neighbours run
on a four-line version of it with the same section values.

### Run cost

The whole `.ci/run` of commit 22e968b on a clean clone, with an empty HOME,
took 53 minutes 50 seconds of wall time and 367 CPU minutes (user and system time of the
whole run, from `/usr/bin/time`), on an otherwise idle 8-core machine:
installs, build and `make test` 3.0 minutes, the spec check 33.2 and the
four planted faults 17.6. Its verdict was SIGNOFF FAIL, because the planted
driver slice slip could not be judged while the clean timing margin misses
at ss. That fault is now listed in `signoff/pending`, with which the same
figures would end in SIGNOFF OPEN, but the whole run was not repeated. The fault still ran its model benches
(16 minutes), so the 367 CPU minutes include them. The whole run's CPU is level with the 366 CPU minutes of the sign-off
run of d9288f6, but two parts grew. The lane and model benches'
characterisation gained a 64 UI crosstalk window after a quiet reference in
its sweep deck (21.4 to 27.3 ns), which took it from 6.6 to 6.8 CPU
minutes a corner in that run to 7.1 to 8.0 in this one, and it runs twice a
corner. The new `spacing` bench took 16.5 CPU minutes over the three
corners. Both are listed in `signoff/pending`
under `cpu_characterisation`, against issue 15's bound on CI's CPU
minutes.

| bench | wall time in that run (minutes) |
|---|---|
| lane, per corner | 19.4 to 23.1 |
| model, per corner | 8.3 to 11.5 |
| interp, per run (two runs a corner) | 5.8 to 6.6 |
| slicer, per corner | 5.9 to 7.0 |
| spacing, per corner | 3.1 to 4.8 |
| rxdig, per corner | 5.3 to 5.7 |
| serial, per corner | 4.8 to 5.4 |
| logic | 3.9 |
| reset | 0.9 |
| flow | 19.2 |
| fault `driver_slice` (netlists, then the model bench at three corners) | 16 in all |
| fault `interp_therm` (netlists, then the interp bench at three corners) | 13 in all |
| fault `loop_sign` (the logic bench) | 7 |
| fault `flow_derate_swap` (the flow bench) | 17 |

Every bench runs its own decks from its own empty run folder, so the `model`
bench characterises its corner again rather than reading the `lane` bench's
decks. Each ngspice bench starts one run at a time (`LANE_NGSPICE` and
`SLICER_NGSPICE` can raise that for a bench run alone), except `spacing`,
which runs two, and `.ci/run` gives signoff `-j` equal to the cores over that
count, because signoff counts a bench as one core. signoff runs every bench
with `OMP_NUM_THREADS=1`, so `.ci/run` passes the machine's core count to the
flow bench in `FLOW_CORES`, and the flow's routers share the machine with the
benches beside it.

On a 2-core machine the same work is at least 184 minutes (367 CPU
minutes over two cores), past CI's 120 minutes, so this sign-off does not
land there as it stands. The largest parts are the lane deck (3.3 to
4.0 CPU seconds a simulated bit), the characterisations (7.1
to 8.0 CPU minutes each, twice a corner), the interpolator sweeps, the
spacing bench, the two flow runs and the reruns of the circuit faults.

### Wire-load study

`make wire-study` ran the interp, lane, model, slicer and rxdig benches at
every corner once more with every wire load doubled (cwire and the wire R
and C of ckdist), on commit d79c4f1. Its table and plot are in
`doc/datasheet.md`. At ss with doubled wires the lane bench now gets through
its clock sweep and trains, but the transistor lane reads 35 errors in 136
bits at the code 7 that the RTL reached, and the bench stops, so the lane
has no ss figure with doubled wires. The fault is on the transmit side. The
serialiser output of that run differs from PRBS7 in 37 of 138 bits, with its
crossings spread over 23.7 ps (no wrong bit and 3.7 ps at tt with doubled
wires), and the `serial` bench run alone at ss with doubled wires finds the
nominal words nowhere on the line. So ser4, ser2 or txdiv fails there, and
which of them has not been traced. rxdig, interp and the slicer threshold
search hold at ss with doubled wires (`doc/notes/wire-study-ss.md`, listed in
`signoff/pending`).

### IBIS and AMI views (bench `lane`)

`ibis/norvane.ibs` is the IBIS 5.0 model of the driver, written by `make
ibis` (`scripts/ibis.tcl`) from ngspice V-I sweeps (pull-up, pull-down and
the pad's clamps) and V-t sweeps into a 50 ohm fixture of `txdrv` and `pad`
at tt, ss and ff, its typ, min and max columns. The sign-off checks that the
committed file equals a fresh build, and `make test` reads it with
pyibis-ami's parser. The lane bench drives the run's own channel with the
IBIS driver alone, for the victim and both neighbours, and superposes over
exactly the transistor run's bits (`model/ibis_eye.py`).

`ami/norvane_rx.cpp` and `ami/norvane_rx.ami` are the AMI model of the
receiver's sampling and phase loop, with the RTL's vote counts, loop filter
arithmetic and mirror detector, built by `make ami` with `g++ -O2` into
`build/ami/`. `model/ami_eye.py` loads it through pyibis-ami (Init and
GetWave), feeds it the transistor slicer-input waveform (one PRBS7 period of
the compared span, repeated), starts the loop at the mirror phase, 16 codes
(half a UI) from the RTL's code, and takes the eye height of the transistor
waveform at the phase where the AMI loop settles, never at the best phase.
In the sign-off run of 22e968b the AMI loop settled 3 codes from the code
the RTL reached at tt, on it at ff and 2 codes from it at ss, modulo one UI. `tests/test_ami.py` builds a
copy with a planted sign slip (`tests/faults/ami_sign.patch`), whose figure
must fail the row. The figures are in the lane table above.

### The logic through the OpenROAD flow (bench `flow`)

The sign-off bench `flow` (`benches/flow.tcl`, also `make flow`) takes the
sixteen-lane logic through the kit's stock OpenROAD flow for ASAP7 with the
slow and fast corners, a 5 % derate and the SDC in ps:
- `flow/lane/config.mk` hardens one lane with its registers
  (`flow/lane/lane.sdc`, `flow/lane/pins.tcl`): die pins along its bottom
  edge, bus pins along its top.
- `flow/config.mk` places it sixteen times in two facing rows
  (`flow/macros.tcl`, `flow/pins.tcl`) around a small top (the bus staging,
  the lane bus, the pipelined read and the READY and FAIL registers),
  against `flow/norvane_top.sdc`, with the routed lane's abstract.
- The bench then reads both routed netlists as one, with each lane's
  parasitics, and times it flat in OpenSTA at each corner against the
  committed SDC. No timing model of the lane stands in.
- It prints the route violations of the lane and the top, the smaller of
  their derates, setup and hold slack at both corners, cell counts, areas,
  the vectorless power, its stage times and its own run time.

The planted slip `tests/faults/flow_derate_swap.patch` (early and late
derates swapped) is a `[[fault]]` that the row `flow_derate` must catch. The
flow's `make lvs` fails as installed and is not called.

In the sign-off run of commit 22e968b:

| figure | value | limit |
|---|---|---|
| route violations, lane and top | 0 | 0 |
| derate | 5 % | 5 % or more |
| setup slack, slow / fast corner | +47.35 / +162.80 ps | 0 or more (aim 50 at slow) |
| hold slack, slow / fast corner | +23.25 / +12.66 ps | 0 or more |
| die, one lane | 260 by 164 um, 30.9 by 59.8 um | |
| cells | 106,674 (6,598 a lane, 1,106 in the top) | |
| top nets and buffers | 3,563 nets, 480 buffers (261 for hold, none at ports) | |
| cell area | 14,660 um2 | |
| vectorless power, slow / fast | 44.5 / 73.7 mW | |
| flow wall time, lane and top | 1,079 s, 67 CPU minutes | 15 minutes alone on 8 cores |

Stage times of that run, in seconds (the flow shared the machine with the
other benches):

| stage | lane | top |
|---|---|---|
| synthesis | 16 | 12 |
| floorplan | 15 | 21 |
| placement | 121 | 47 |
| clock tree | 14 | 8 |
| global route | 58 | 15 |
| detailed route | 316 | 308 |
| fill, report, abstract | 40 | 48 |

Run alone on 8 cores, the flow of this configuration took 874 s (14 minutes
34 seconds, with the test suite beside the lane's part), and the run before
it, with the lane repaired to zero slack, 846 s on an idle machine. There the
lane's detailed route took 185 to 188 s and the top's 318 to 348 s in four
passes, against nine passes and 16 minutes in the run of 77e7584. The top has 1,106
cells, against 9,960 in the run of c11642a (aim 3,000), and the lane 6,598
(aim 5,500, listed in `signoff/pending`). Setup at the slow corner closed with
47.35 ps, short of the 50 ps aim. In the sign-off run of d9288f6, with the
same slack, the worst path was a receive FIFO write inside lane 10.

`doc/flow_routed.png` draws the routed top of the sign-off run of d9288f6,
whose slacks and cell counts equal these.
`doc/notes/flow-small-top.md` records the runs that closed the timing and
cut the run time, and `doc/notes/flow-floorplan.md` and
`doc/notes/flow-transmit-clocks.md` the floorplans and the tops before.

Rows not met yet, and every part of the specification not built yet, are in
`signoff/pending`, with the reason for each.

## Logic

The logic in `rtl/` serves sixteen lanes from one 1 GHz core clock. Each lane
receives its deserialiser words on its own 2 GHz receive clock, pairs them and
passes them through a four-deep Gray-pointer FIFO into the core clock, where
the data bits, the late and early vote counts and the bit slip are taken. The
loop filter, the mirror detector, the trim search, the word alignment and the
PRBS7 checker run on the core clock. Core words and the far request cross
into each lane's own transmit clock (`clk_tx`, the lane serialiser's `ck2tx`)
through a second four-deep Gray-pointer FIFO. The core clock has no designed
phase to any lane clock, and every FIFO keeps sticky over- and underflow flags
in STATUS. On its transmit clock the gearbox sends PRBS7, the alignment marker
or core data to the serialiser at 2 GHz from the lane's own output register,
and the far end chooses its pattern from the receiving lane's request, as a
sideband would carry it. The serialiser takes the word in an input register
on ck2's rising edge, and the SDC budgets `tx_word` to change 20 to 400 ps
after the rising edge of the lane's `clk_tx` port, inside the window that the
`serial` bench measures at every corner. The marker is 0x4F1A (sent from bit 0). Its 16 rotations all differ,
and its rising and falling transitions each follow runs of one bit and of
three bits or more.

### Lane sequencer

Every lane is brought up by its own sequencer once its enable bit is set.
Time-outs count core words (1 GHz cycles) from the entry into the state
(RESET's only while the lane is enabled), and clearing the enable bit returns
the lane to RESET from any state.

| state | code | what the lane does | far end sends | ends when | time-out (words) | fail code |
|---|---|---|---|---|---|---|
| RESET | 0 | holds the code at the start code | PRBS7 | 16 words have come through the FIFO | 64 | 1 |
| TRIM | 1 | sets `cal` and searches D0, D1, E0 and E1 in turn (D0 parked at 63 and D1 at 0 for the edge slicers) | PRBS7 | the search is done, or at once with the trim override | 1024 | 2, or 3 for a trim ending at 0 or 63 |
| ACQUIRE | 2 | runs the loop and the mirror detector | PRBS7 | 128 words running with no PRBS7 error | 4096 | 4 |
| ALIGN | 3 | slips one bit after each word that is not the marker | marker | the marker is read twice running | 512 | 5 |
| CHECK | 4 | runs the loop | PRBS7 | 128 words running with no PRBS7 error | 1024 | 6 |
| READY | 5 | runs the loop and counts PRBS7 error bits | core data | the lane is disabled | none | |
| FAIL | 6 | holds the code and the trims | core data | the lane is disabled | none | |

The trim search is a successive approximation over the 6-bit code. Each trial
waits 10 words for the trim to reach the slicer and the samples to come back,
then counts the ones of the slicer over 8 words (64 samples), and keeps the
bit when more than half are ones. One more trial at the code above the result
follows, and the code whose count lies nearer half is kept. ACQUIRE holds the
loop for its first 10 words, until the words sampled under `cal` have left the
receive pipeline. The quarter turn is made only in ACQUIRE,
and in no other state does the code step by more than one code a word.

### Registers

The registers are an APB slave with 32-bit registers and `pslverr` on an
unmapped address. Each lane's registers sit inside the hardened lane, and the
top reaches them over a lane bus with one select line a lane. The top takes
the bus into flops before decoding it, so a write lands one cycle after its
access phase and a read has three wait states (`pready` low in its first
three access cycles): the lane bus, the lane's read data and `prdata` each
take an edge. Lane n has its registers at 0x100 + 0x20 n.

| address | register | access | contents | reset |
|---|---|---|---|---|
| 0x000 | IDENTITY | RO | 0x4E560001 | |
| 0x004 | ENABLE | RW | bit n enables lane n | 0 |
| 0x008 | READY | RO | bit n is set while lane n is in READY | |
| 0x00C | FAIL | RO | bit n is set while lane n is in FAIL | |
| lane + 0x00 | CONTROL | RW | [3:0] kp, [7:4] ki, [13:8] start code, [17:16] pattern (0 far request, 1 core data, 2 PRBS7, 3 marker), [18] trim override | kp 4, ki 8, others 0 |
| lane + 0x04 | TRIM_OVERRIDE | RW | [5:0] D0, [13:8] E0, [21:16] D1, [29:24] E1, used in place of the search while the override is set | 32 each |
| lane + 0x08 | STATUS | RO, a write clears the FIFO flags | [2:0] state, [3] receive FIFO overflow, [6:4] fail code, [7] receive FIFO underflow, [13:8] code, [14] transmit FIFO overflow, [15] transmit FIFO underflow, [19:16] slip, [23:20] trim flags (D0, E0, D1, E1 from bit 20), [31:24] quarter turns; the four FIFO flags are sticky | |
| lane + 0x0C | TRIMS | RO | the trims in force, packed as TRIM_OVERRIDE | |
| lane + 0x10 | LOCK | RO | [15:0] words spent in ACQUIRE | |
| lane + 0x14 | ERRORS | RO, a write clears | PRBS7 error bits counted in READY, saturating | 0 |

Gains are clamped when CONTROL is written: kp to 4..12 and ki to 8..12, and
where kp + ki exceeds 16, ki is taken down first (not below 8) and then kp.
The pattern field sets what this lane's transmitter sends. At 0 it follows
the far lane's request.

`make logic` runs the logic bench (sixteen lanes around the model, then its
cases) and `make reset` the reset test, both through `signoff sim`.
`python3 benches/logic/train.py FOLDER` trains one lane on FOLDER/params.json
from the mirror phase and writes FOLDER/trained.json.

## Running it

The project needs `signoff`, the sign-off command installed on the design
machines; only a run whose last line is `SIGNOFF PASS` is signed off. It also
needs ngspice 45, xschem, tclsh, Icarus Verilog, Verilator, Yosys, g++,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and the ASAP7 kit under
`$PDK_ROOT`. Each of
the two commands below does its own set-up on a fresh machine (netlists from
the schematics, the channel model and the Python packages).

| command | what it does |
|---|---|
| `make lane` | the lane bench at the typical corner (`CORNER=ss` or `ff` for the others): characterisation, model, RTL training and the whole transistor lane |
| `make test` | the tests of the measurement code, the channel, the model, the IBIS and AMI views and the RTL, with Verilator lint and Yosys synthesis |

`make interp` runs the interpolator bench, `signoff sim signoff/lane.toml
serial --corner tt` the serialiser's window bench, `make logic` and `make reset` the
logic benches, `make signoff` the whole sign-off (every bench at every
corner), `make model-params` regenerates `model/params/typical.json` from a
typical `model` bench run, and `make plots` redraws `doc/channel.png`.
`make wire-study` runs every bench with corners once more with the wire
loads doubled and writes its table into `doc/datasheet.md` and
`doc/wire_study.png` (`WIRE_NORMAL` names the sign-off run that gives the
normal column), and `make slicer-plot` redraws `doc/slicer_offsets.png`.
`make ibis` writes the IBIS file from the driver's sweeps into
`build/ibis/` (the committed copy is `ibis/norvane.ibs`, and the sign-off
checks that the two are equal), `make ami` builds the AMI receiver model into
`build/ami/`, `make flow` takes the logic through the kit's OpenROAD flow in
`build/flow/` (about 16 minutes on 8 cores; `signoff sim signoff/lane.toml
flow` runs the same bench), `make flow-plot FLOW_RUN=...` redraws
`doc/flow_routed.png` from a flow run's folder, and `make datasheet
DATASHEET_RUN=... DATASHEET_RUN_NAME=...` writes the tables and plots of
`doc/datasheet.md` from a sign-off run folder.
`signoff/pending` lists every row not met yet and every part of the
specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one leaf schematic per block, with the reason for each size beside the device |
| `spice/` | the hand-written levels above the leaf cells: `txser` and `tx`, `rx`, `sepd`, `deser4`, `ckpath` (with the equivalent interpolator input `pieq`), `lane` |
| `rtl/` | the sixteen-lane logic in SystemVerilog, one module a file |
| `scripts/channel.tcl` | writes the coupled RLGC ladder of the 3 mm trace |
| `model/` | the Python link model and its typical parameter set, and the IBIS and AMI eye figures (`ibis_eye.py`, `ami_eye.py`) |
| `ibis/` | the IBIS file of the driver, generated by `scripts/ibis.tcl` |
| `ami/` | the C++ AMI model of the receiver's sampling and phase loop and its `.ami` file |
| `flow/` | the OpenROAD flow configurations, SDCs, pin and macro placement of the lane and the top |
| `benches/` | the lane, interpolator and slicer mismatch benches (Tcl), the block benches (the serialiser's input window in `blocks/serial.tcl`), and the logic and reset benches (cocotb) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the channel, the model and the RTL; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet, design review, notes on design failures, plots |
