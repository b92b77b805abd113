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
| `scripts/channel.tcl` | writes the coupled RLGC ladder of the 3 mm trace |
| `benches/` | the lane and interpolator benches (Tcl) and the block benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the channel |
| `doc/` | design review, notes on design failures, plots |
