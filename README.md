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
`.ci/run` made on a clean clone of commit d9288f6 with an empty HOME, which
ended in SIGNOFF PASS. The
lane, interpolator and phase-detector figures are schematic (transistor)
figures from ngspice 45 on the ASAP7 models. The model figures come from the
Python link model built inside the `model` bench from that corner's transistor
characterisation, and the logic figures from the RTL in Icarus around the
model. The lane compares 136 bits, so zero errors says nothing about a low
error rate, and every model rate is an estimate with the noise and jitter
named beside it.

### The lane (bench `lane`, schematic)

The transistor lane runs at the interpolator code and slicer trims that one
lane of the RTL reached when it was trained on that corner's model from the
mirror phase. The neighbours carry PRBS9 and PRBS11 through their own
drivers.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared | 136 | 136 | 136 | 127 or more |
| eye height at the slicer input (mV) | 639.3 | 427.0 | 730.6 | 120 at ss |
| eye width at the slicer input (UI) | 0.906 | 0.813 | 0.938 | 0.55 at ss |
| energy, clock lanes shared over 16 (pJ/bit) | 0.236 | 0.196 | 0.281 | 0.8 at tt |
| model eye height against the transistor eye (%) | 2.25 | 0.69 | 0.53 | 20 |
| IBIS eye height against the transistor eye (%) | 2.67 | 1.90 | 0.76 | 20 |
| AMI eye height at its own settled phase against the transistor eye (%) | 8.59 | 7.21 | 2.55 | 20 |
| data slicer sampling instant against the eye centre, worse slicer (UI) | -0.025 | 0.035 | -0.063 | within 0.094 (project) |
| transmit word change after the clk_tx port edge, less the SDC's latest (ps) | 2.43 | 3.41 | 2.01 | 0 to 10 (project) |
| code the RTL reached / trims D0, E0, D1, E1 | 10 / 31 31 31 31 | 13 / 31 31 31 31 | 29 / 31 31 31 31 | |
| code offset from the code placed by the delays (codes, modulo 32) | 0 | 2 | -2 | |
| late minus early votes over the compared bits | -12 | 14 | -32 | |
| rise and fall skew of the data at the slicer input (ps) | -0.81 | -1.51 | -0.87 | |
| CPU seconds a simulated bit, whole lane deck | 4.12 | 3.80 | 4.44 | 3 (target) |
| characterisation, CPU minutes | 6.59 | 6.58 | 6.80 | 10 (target) |

Energy by supply at tt (pJ/bit): driver 0.091, receiver (rxfe, slicers,
phase detectors, deserialiser) 0.016, interpolator and bias 0.042, clock
buffers 0.029, serialiser with its input register, divider and clock port
0.004, forwarded-clock drivers 0.021 and clock receivers with their
sixteen-lane distribution 0.032, both over 16 lanes. The flops that stand in
for the logic's output register and the neighbours' drivers are not counted.
Those flops are clocked from `ck2tx` through an ideal delay, so that the word
changes at the latest instant the SDC allows (400 ps after the port edge).

`doc/datasheet_eye_ss.png` shows the slicer-input eye at ss over exactly the
compared bits of that run (`make eye` redraws a tt one from `make lane`). The
worse data slicer samples 1.6 ps ahead of the transistor eye centre at tt,
2.2 ps after it at ss and 3.9 ps ahead of it at ff. Against the run of
77e7584 the RTL settled one code later at tt and ss. Both the training's
bench reset (logic-mirror-slow-set.md) and the lane's new ENABLE flop move its
stream by a core word, and which of the two moved the code was not traced. The older plots `doc/eye_tt.png` and `doc/eye_ss.png` are from the
run of 5270f56, before the clock distribution and the serialiser change.

### The link model (bench `model`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| timing margin at an estimated 1e-15, 0.4 ps rms random jitter (UI) | 0.535 | 0.318 | 0.537 | 0.25 or more |
| lock, worst of 26 starts (word clocks) | 228 | 470 | 64 | 2000 |
| locked dither, single-edge over Alexander rule | 0.48 | 0.46 | 0.43 | 0.70 (stretch) |
| drift tracking, 0.02 and 0.25 ps a word each way: errors / lost runs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 (project) |
| drift tracking, worst offset from the moving centre (UI) | 0.209 | 0.195 | 0.212 | |
| largest drift the loop holds (ps a 2 GHz word) | 0.366 | 0.351 | 0.351 | |
| peak-distortion eye height (mV) | 612 | 428 | 727 | |
| interpolator INL, peak to peak, D0 / D1 (ps) | 1.5 / 1.1 | 2.2 / 4.4 | 3.2 / 2.9 | |
| planted driver slice slip (`tests/faults/driver_slice.patch`), timing margin (UI) | 0.520 | 0.242 | 0.561 | caught at ss |

The lock starts are every fourth code round the circle and five codes about
each of the two mirror codes, with the neighbours on the victim's PRBS7 in
step and 0.4 ps rms jitter, 2,500 words each. The model takes the rise and
fall skew of the transistor data path from the characterisation: the bathtub
loses half of it at each wall, and inside a band as wide as the skew both
detector rules balance their votes and both loops stop. With the earlier
serialiser the skew was -3.6 to -8.0 ps and the dither ratio missed its
stretch row at tt and ss; the serialiser's mux now balances its edges with
mixed threshold flavours (`doc/notes/ser2-skew.md`).
Transmit jitter (3.1 ps) and slicer noise (1 mV rms) are estimates the model
states in its parameters, not simulated. The model applies a code ten words
after the votes that made it, which is the RTL's longest loop counted to the
code that `pi` has retimed (`doc/notes/loop-latency-from-rtl.md`). With that
latency the locked loop's own swing comes close to the 0.1 UI lock band, so
the lock figure depends on whether a late swing leaves the band: it read
1,552 words at tt in a single `signoff sim` run of the working tree before
this one, against 228 here.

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
| largest step, wire loads doubled (ps) | 2.12 | 2.51 | 2.60 | 4.5 (stretch) |
| ckbuf margin, worst-code swing over toggle threshold | 32.0 | 6.74 | 64.2 | 2 or more (project) |
| worst-code mixer swing (mV) | 140 | 91 | 211 | |
| mixer output time constant (ps) | 47.3 | 61.8 | 36.2 | 23 at ff |
| slicer clock duty over every code (%) | 48.3 to 49.0 | 48.9 to 50.2 | 48.4 to 49.1 | |
| pi, pibias and ckbuf energy (pJ/bit) | 0.075 | 0.055 | 0.101 | |
| planted unit on the complement of its line (`tests/faults/interp_therm.patch`), smallest step (ps) | -2.29 | -2.03 | -2.41 | caught |

The bench drives the two clock distributions (`ckdist`) from its sources,
with pi on the farthest taps and the equivalent inputs of the other fifteen
lanes on the rest, as the lane does. Each distribution is trimmed to what
drives the farthest tap (`doc/notes/interp-bench-cost.md`).

### Phase detectors and deserialiser (bench `rxdig`, schematic)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| wrong outputs over the run | 0 | 0 | 0 | |
| vote setup slack at deser4's sampling edge (ps) | 53.6 | 37.8 | 62.5 | 0 or more (project) |
| vote hold slack at deser4's sampling edge (ps) | 52.2 | 58.2 | 46.5 | 0 or more (project) |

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
| CPU seconds | 204 | 203 | 221 | 300 or less (aim) |

### Slicer offset after trim (bench `slicer`, schematic)

ASAP7 has no mismatch models, so the bench draws a threshold shift for every
device of one slicer (`delvtrand`, 30 mV over the square root of its fins,
from 32 fixed seeds), loads it as D0 is loaded in the lane and clocks it at
8 GHz. It trims each seed with the RTL's search (64 samples a trial, a one
kept when more than 32 read one, the extra trial at the code above). The
thresholds at each trial code are transistor figures, and the 64 samples are
drawn from them with the model's 1 mV rms noise estimate, because the
transient has no noise. `doc/slicer_offsets.png` shows the tt run.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| worst residual offset after trim (mV) | 3.25 | 3.75 | 2.25 | 12 |
| CPU seconds a seed | 16.7 | 16.6 | 17.0 | 20 (target) |

The note on the mismatch bench gives the offsets before trim and the trim
range.

### Driver (from the lane bench's characterisation)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| output impedance, pull-up / pull-down (ohm) | 33.6 / 34.6 | 44.4 / 43.9 | 26.8 / 28.1 | 50 at ss |

The channel is our own coupled RLGC model (12 sections of 0.25 mm) fitted to
2.5 dB of |S21| at 8 GHz at typical; `doc/channel.png` shows its loss and
crosstalk, and `tests/test_channel.py` holds its transient pulse against an
inverse FFT of its ngspice S21.

### Run cost

The whole `.ci/run` of commit d9288f6 on a clean clone, with an empty HOME,
passed in 55 minutes 8 seconds of wall time and 366 CPU minutes (user and
system time of the whole run, from `/usr/bin/time`), on an otherwise idle
8-core machine: installs, build and `make test` 2.6 minutes, the spec check
33.3 minutes and the four planted faults 19.3. The tables above come from
that run. The run of 77e7584, without the flow, took 35 minutes 41 seconds and
195 CPU minutes, so the flow and its planted slip added about 20 minutes of
wall time and 170 CPU minutes (72 CPU minutes each, and the benches beside
them ran slower).

| bench | wall time in that run (minutes) |
|---|---|
| lane, per corner | 19.7 to 23.4 |
| model, per corner | 6.8 to 9.1 |
| interp, per run (two runs a corner) | 5.8 to 7.2 |
| slicer, per corner | 6.6 to 7.0 |
| rxdig, per corner | 5.2 to 5.8 |
| serial, per corner | 4.3 to 5.0 |
| logic | 4.1 |
| reset | under 1 |
| flow (1,052 s of flow, then the flat timing and the census) | 18.8 |
| fault `driver_slice` (the model bench at three corners) | 7.5 to 8.6 a corner |
| fault `interp_therm` (the interp bench at three corners) | 7.6 to 8.4 a corner |
| fault `loop_sign` (the logic bench) | 8.5 |
| fault `flow_derate_swap` (the flow bench) | 19.2 |

Every bench runs its own decks from its own empty run folder, so the `model`
bench characterises its corner again rather than reading the `lane` bench's
decks. Each ngspice bench starts one run at a time (`LANE_NGSPICE` and
`SLICER_NGSPICE` can raise that for a bench run alone), and `.ci/run` gives
signoff `-j` equal to the cores over that count, because signoff counts a
bench as one core. signoff runs every bench with `OMP_NUM_THREADS=1`, so
`.ci/run` passes the machine's core count to the flow bench in `FLOW_CORES`,
and the flow's routers share the machine with the benches beside it. The
flow started 14.5 minutes into the spec check and ran beside the lane,
model, rxdig and serial benches, which is why the lane bench took 20 to 23
minutes a corner against 17 to 19 in the run of 77e7584, and its deck 3.8 to
4.4 CPU seconds a simulated bit against 3.5 to 4.1. Every bench's time-out
(`minutes` in `signoff/lane.toml`) is at least twice its wall time here.

On a 2-core machine the same work is at least 183 minutes (366 CPU minutes
over two cores), past CI's 120 minutes, so this sign-off does not land there
as it stands. The largest parts are the lane deck (3.8 to 4.4 CPU seconds a
simulated bit), the characterisations (6.6 to 6.8 CPU minutes each, twice a
corner), the interpolator sweeps, the two flow runs and the reruns of the
circuit faults.

### Wire-load study

`make wire-study` ran every bench with corners once more with every wire load
doubled (cwire and the wire R and C of ckdist), on commit 3828a55. Its table
and plot are in `doc/datasheet.md`. At tt and ff every margin holds; at ss the
vote retiming before the deserialiser misses setup by 7.3 ps and the clock
sweep of the lane and model benches loses clkd0 edges, so the lane has no ss
figure with doubled wires (listed in `signoff/pending`).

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
The AMI loop settled within 0 to 2 codes of the code the RTL reached, modulo
one UI. `tests/test_ami.py` builds a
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

In the sign-off run of commit d9288f6:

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
| flow wall time, lane and top | 1,052 s, 72 CPU minutes | 15 minutes alone on 8 cores |

Stage times of that run, in seconds (the flow shared the machine with the
other benches):

| stage | lane | top |
|---|---|---|
| synthesis | 16 | 12 |
| floorplan | 17 | 24 |
| placement | 117 | 40 |
| clock tree | 13 | 8 |
| global route | 53 | 12 |
| detailed route | 311 | 311 |
| fill, report, abstract | 32 | 48 |

Run alone on 8 cores, the flow of this configuration took 874 s (14 minutes
34 seconds, with the test suite beside the lane's part), and the run before
it, with the lane repaired to zero slack, 846 s on an idle machine. There the
lane's detailed route took 185 to 188 s and the top's 318 to 348 s in four
passes, against nine passes and 16 minutes in the run of 77e7584. The top has 1,106
cells, against 9,960 in the run of c11642a (aim 3,000), and the lane 6,598
(aim 5,500, listed in `signoff/pending`). Setup at the slow corner closed with
47.35 ps on a receive FIFO write inside lane 10, short of the 50 ps aim.

`doc/flow_routed.png` draws the routed top of that run.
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
