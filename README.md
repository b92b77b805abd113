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

## Block diagram

```
 16b @1 GHz   8b @2 GHz        8 Gb/s x2            16 Gb/s                              slicer input
 logic ---> ser4 x2 ---------> ser2 -----> txdrv --> bump -- 3 mm trace (+2 neighbours) -- bump --+
             ^ ck2 (to logic)   ^ ck8                                                       rxfe |
             +-- txdiv <--------+                                 vref ---------+               |
                                                                                v               v
 cki,ckq 8 GHz -> txdrv -> bump -- trace -- bump -> ckrx x2 -> pi (64 codes) -> ckbuf -> slicer x4
                                                                 ^ code (therm, sign)    |  D0 E0 D1 E1
 logic <--- 2 GHz: data, late, early <--- deser4 <--- sepd x2 <--------------------------+
```

## Results

Every figure below is a schematic (transistor) figure from ngspice 45 on the
ASAP7 models; no model figure exists yet, because the Python link model is not
built. All come from the `signoff run signoff/lane.toml` that `.ci/run` made
on a clean clone of commit 0c5b45f: the lane table from the `lane` bench, the
interpolator table from the `interp` bench, each at the corner of its column.
Later commits changed no circuit or bench figure. The lane compares 136 bits,
so zero errors says nothing about a low error rate.

### The lane

| figure | tt | ff | limit |
|---|---|---|---|
| PRBS7 errors, neighbours on PRBS9 and PRBS11 | 0 | 0 | 0 |
| bits compared | 136 | 136 | 127 or more |
| eye height at the slicer input (mV) | 583 | 708 | 120 at ss |
| eye width at the slicer input (UI) | 0.83 | 0.92 | 0.55 at ss |
| energy, clock lanes shared over 16 (pJ/bit) | 0.23 | 0.27 | 0.8 at tt |
| late minus early votes over the compared bits | -23 | -29 | |
| interpolator code placed from the measured delays | 34 | 10 | |
| data path, bench 8 GHz edge to slicer-input crossing (ps) | 67.6 | 56.2 | |
| clock path, CKI edge to D0 clock edge, code 0 / 63 (ps) | 150.4 / 274.0 | 122.0 / 245.8 | |
| slicer sampling instant after its clock edge (ps) | 4.8 | 3.6 | |

At ss the driver measures 44.4 / 43.9 ohm, but the lane bench does not reach
the whole-lane run: in its clock sweep the receive word clock slips from
about code 11 (see `doc/notes/lane-word-clock-at-ss.md`), so the slow corner
has no errors, bits or eye yet.

Energy by supply at tt (pJ/bit): driver 0.090, receiver (rxfe, slicers,
phase detectors, deserialiser) 0.043, interpolator and bias 0.039, clock
buffers 0.020, serialiser and divider 0.004, forwarded-clock drivers and
receivers over 16 lanes 0.036. The launch flops that stand in for the logic
and the neighbours' drivers are not counted.

The whole transistor lane deck (about 3,000 transistors, with the kit
flip-flops' extracted parasitics) costs about 12 CPU seconds a simulated bit
at tt (about 39 CPU minutes for 12 ns), far above the plan's one second; see
`doc/notes/lane-simulation-cost.md`. The negative vote balance says that the
edge slicers sit slightly ahead of the crossings at the placed code.

`doc/eye_tt.png` shows the slicer-input eye over the compared bits at tt
(schematic, from a development run of the same bench and circuits, which gave
the same figures as the sign-off run; `make eye` redraws it from `make lane`).

### Interpolator (bench `interp`, all 64 codes at 8 GHz)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step (ps) | 2.21 | 2.33 | 2.91 | 4.5 |
| smallest step (ps) | 1.74 | 1.43 | 1.43 | 0 or more |
| codes measured | 64 | 64 | 64 | 64 |
| glitch edges across 15-16, 31-32, 47-48, 63-0 | 0 | 0 | 0 | 0 |
| largest step, wire loads doubled (ps) | 2.16 | 2.35 | 2.68 | 4.5 (stretch) |
| mixer output time constant (ps) | 48.1 | 62.1 | 36.9 | 23 at ff |
| pi, pibias and ckbuf energy (pJ/bit) | 0.058 | 0.043 | 0.079 | |

### Driver (from the lane bench's characterisation)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| output impedance, pull-up / pull-down (ohm) | 33.6 / 34.6 | 44.4 / 43.9 | 26.8 / 28.1 | 50 at ss |

The channel is our own coupled RLGC model (12 sections of 0.25 mm) fitted to
2.5 dB of |S21| at 8 GHz at typical; `doc/channel.png` shows its loss and
crosstalk, and `tests/test_channel.py` holds its transient pulse against an
inverse FFT of its ngspice S21.

Rows not met yet, and every part of the specification not built yet, are in
`signoff/pending`, with the reason for each.


## Logic

The logic in `rtl/` serves sixteen lanes from one 1 GHz core clock. Each lane
receives its deserialiser words on its own 2 GHz receive clock, pairs them and
passes them through a four-deep Gray-pointer FIFO into the core clock, where
the data bits, the late and early vote counts and the bit slip are taken. The
loop filter, the mirror detector, the trim search, the word alignment and the
PRBS7 checker run on the core clock. The transmit gearbox sends PRBS7, the
alignment marker or core data to the serialiser at 2 GHz, and the far end
chooses its pattern from the receiving lane's request, as a sideband would
carry it. The marker is 0x4F1A (sent from bit 0). Its 16 rotations all differ,
and its rising and falling transitions each follow runs of one bit and of
three bits or more.

### Lane sequencer

Every lane is brought up by its own sequencer once its enable bit is set.
Time-outs count core words (1 GHz cycles) from the entry into the state, and
clearing the enable bit returns the lane to RESET from any state.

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
bit when more than half are ones. The quarter turn is made only in ACQUIRE,
and in no other state does the code step by more than one code a word.

### Registers

The register block is an APB slave with 32-bit registers, no wait states and
`pslverr` on an unmapped address. Lane n has its registers at 0x100 + 0x20 n.

| address | register | access | contents | reset |
|---|---|---|---|---|
| 0x000 | IDENTITY | RO | 0x4E560001 | |
| 0x004 | ENABLE | RW | bit n enables lane n | 0 |
| 0x008 | READY | RO | bit n is set while lane n is in READY | |
| 0x00C | FAIL | RO | bit n is set while lane n is in FAIL | |
| lane + 0x00 | CONTROL | RW | [3:0] kp, [7:4] ki, [13:8] start code, [17:16] pattern (0 far request, 1 core data, 2 PRBS7, 3 marker), [18] trim override | kp 4, ki 8, others 0 |
| lane + 0x04 | TRIM_OVERRIDE | RW | [5:0] D0, [13:8] E0, [21:16] D1, [29:24] E1, used in place of the search while the override is set | 32 each |
| lane + 0x08 | STATUS | RO | [2:0] state, [6:4] fail code, [13:8] code, [19:16] slip, [23:20] trim flags (D0, E0, D1, E1 from bit 20), [31:24] quarter turns | |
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
needs ngspice 45, xschem, tclsh and the ASAP7 kit under `$PDK_ROOT`. Each of
the two commands below does its own set-up on a fresh machine (netlists from
the schematics, the channel model and the Python packages).

| command | what it does |
|---|---|
| `make lane` | the whole transistor lane at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | the tests of the measurement code, the code mapping and the channel model |

`make interp` runs the interpolator bench, `make signoff` the whole sign-off
(every bench at every corner), and `make plots` redraws `doc/channel.png`.
`signoff/pending` lists every row not met yet and every part of the
specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one leaf schematic per block, with the reason for each size beside the device |
| `spice/` | the hand-written levels above the leaf cells: `tx`, `rx`, `ckpath`, `lane` |
| `rtl/` | the sixteen-lane logic in SystemVerilog, one module a file |
| `scripts/channel.tcl` | writes the coupled RLGC ladder of the 3 mm trace |
| `benches/` | the lane and interpolator benches (Tcl) and the block benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the channel |
| `doc/` | design review, notes on design failures, plots |
