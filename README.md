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

RESULTS_TABLE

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
