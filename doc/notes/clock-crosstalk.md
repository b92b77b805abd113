# Clock crosstalk: the forwarded clocks among switching neighbours

The clock lanes sit side by side in the middle of the link with a data lane outside each (ckdist: sixteen-lane clock distribution, Link geometry). `spice/ckpath.sp` now runs both forwarded clocks over one coupled trace of four lines, `trace4`: the data neighbour of CKI, CKI, CKQ and the data neighbour of CKQ. It comes from `scripts/channel.tcl` with the same section values as `trace3`. Adjacent lines couple with k = 0.1 and a mutual capacitance of 10 % of c, lines two apart with k = 0.03, and the outer lines not at all. Each neighbour has its own `txdrv` and two pads on `vdd_aggr`, which the lane bench does not charge to the lane.

The neighbour of CKI carries PRBS9 and the neighbour of CKQ PRBS11, both at 16 Gb/s and read from bit 256 of their sequences, so that they do not repeat the data lane's own neighbours. In the lane deck they switch for the whole run. All four neighbour sources of the lane deck are now behavioural sources, because a pwl voltage source sets two breakpoints on every edge.

The one four-line trace replaces two copies of `trace3` and four quiet drivers. The clock lanes now hold 4 drivers, 8 pads and 543 trace elements, against 6 drivers, 12 pads and 790 trace elements before.

| level | new ports |
|---|---|
| ckpath | `aggri`, `aggrq` (neighbour data at the drivers), `vdd_aggr` |
| lane | `aggr_cki`, `aggr_ckq` |

## Crosstalk deck

The crosstalk is measured at the end of the clock sweep deck, so it pays for no reset and no receiver settling of its own. While the codes are swept the neighbours are held low, so the delay table holds the clock path's own delays. After the last code the deck steps on to code 0. There the D mixer takes CKI alone and the E mixer CKQ alone, so clkd0 and clkd1 carry the whole crosstalk of CKI and clke0 and clke1 that of CKQ. At other codes each mixer averages the two lanes, which can only shrink the peak to peak.

The quiet slicer clocks are not exactly periodic. The word clock moves their edges by up to 0.28 ps (clkd0 at tt) in a pattern that repeats every four edges, so a grid fitted to the edges would count it as crosstalk. Each clock's four quiet edges of one word clock period are therefore its reference. They start 750 ps after the word clock edge that loads code 0, because the E clocks settle by 0.1 to 0.2 ps over the first 600 ps after that step. The neighbours start 1,550 ps after the code change. The slicer clocks lag them by a whole clock path (over 150 ps), so the reference ends before they can be felt wherever the sweep lets the word clock edge fall, which is 60 to 440 ps after the change. A first version started them 250 ps earlier and failed at ff, where that edge came 355 ps after the change. The window opens 500 ps after the start, once the coupled echoes have built up, and holds 64 UI (32 rising edges of each slicer clock, with 75 bits of each neighbour sent from the start). Every edge in it is taken against its reference edge a whole number of word clock periods earlier, and `clock_xtalk_pp_ps` is the largest peak to peak of the four clocks.

We checked the method on two scratch copies of the tt sweep deck with an earlier placement of the window, one with the neighbours switching and one with them held low throughout. Over the same 28 edges, the switching deck's edges taken against four reference edges from the quiet deck read within 0.04 ps of their edge-by-edge difference from the quiet deck on every clock (2.51 against 2.47 ps on clke1, the largest). On the quiet deck alone, the reference as now placed read at most 0.007 ps. A first version took the reference 250 ps after the word clock edge, while the E clocks were still settling, and read 0.19 ps on the quiet deck.

## Figures

Schematic figures from the `model` bench on the working tree, `signoff sim signoff/lane.toml model --corner C`, with the deck as placed above.

| peak to peak (ps) | ss | tt | ff |
|---|---|---|---|
| clkd0 (CKI, PRBS9 side) | 2.87 | 2.18 | 0.78 |
| clke0 (CKQ, PRBS11 side) | 3.88 | 1.21 | 1.40 |
| clkd1 (CKI) | 2.92 | 2.29 | 0.74 |
| clke1 (CKQ) | 4.16 | 1.56 | 1.27 |
| clock_xtalk_pp_ps | 4.16 | 2.29 | 1.40 |

The figure depends on which neighbour bits fall on which edges, so 64 bits do not find the worst pattern. With the neighbours starting 150 ps earlier, ss read 3.70 ps (on clkd0) and tt 2.61 ps (on clke0), and an earlier placement read 2.47 ps at tt. The figure therefore carries about half a picosecond of that spread.

The `lane` bench at tt (`signoff sim signoff/lane.toml lane --corner tt`) ran the whole transistor lane with all four neighbours switching, at the code 12 that the RTL found. It read 0 errors in 136 bits, an eye of 640 mV and 0.906 UI, sample_offset_ui 0.038 and code_offset 2, with the vote balance at +33. The edge clocks sat 3.0 ps after the median crossing, which places them at code 10, so edge_offset_codes is 2. Its characterisation still took the reference 250 ps after the word clock edge and read 2.64 ps at tt. The bench then stopped at the AMI eye, because the AMI library had not been built in this tree. Run afterwards on a copy of the run folder, `python3 -m model.ami_eye` read 10.8 % against the transistor eye (limit 20 %), beside the bench's own 2.4 % for the model eye and 2.8 % for the IBIS eye.

## CKQ into CKI

With the clocks adjacent, each far-end clock takes a part of the other, which leads or lags it by a quarter period, so the I and Q phases move apart in opposite directions. Against the tables of the tree before the change (separate traces, the ff value of pieq), the delay table moved in a pattern of 32 codes, D and E in opposite directions: -0.74 to +0.94 ps at tt and -1.19 to +1.13 ps at ss. With the model code of the working tree and the crosstalk term set to zero, the INL peak to peak rose as follows.

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| INL D0 (ps) | 1.53 | 2.11 | 2.23 | 2.48 |
| INL D1 (ps) | 1.12 | 1.90 | 4.38 | 5.38 |
| lock_cycles (at most 2,000) | 228 | 2,500 | 470 | 2,500 |

So the model's lock row now fails at tt and ss, and the change in the table is the cause. It also fails at ff (2,500 word clocks), where we ran no table before the change. The locked loop dithers over seven codes, and with the previous table its excursions already reached 0.100 UI against the lock limit of 0.1 UI at tt. The new table moves the lock point by 0.15 code at tt, and some starts then reach code 6, 0.116 UI from the eye centre, late in their runs. At ss none of the first six starts held within the limit for 500 words. The transistor lane at tt still reads 0 errors at the code the RTL found. A design answer (a shield or a wider space between CKI and CKQ, or a quadrature trim) and the lock limit's margin against the dither are open.

## Cost

CPU seconds a deck group from `characterisation_cpu.csv` at tt. The first column is a copy of the tree before the change, the second a model run with the neighbours starting 150 ps earlier than now (a deck 0.15 ns shorter), both on this machine beside other benches. The final tt run took 508.2 s with 395.4 s in the sweep on a busier machine, where the unchanged threshold decks alone took 83 s against 45 s, so only rows of one run compare closely.

| group | before | after |
|---|---|---|
| driver | 1.0 | 0.9 |
| data path | 17.6 | 20.0 |
| aperture | 4.4 | 3.9 |
| thresholds | 44.8 | 46.5 |
| sweep, with the crosstalk window after | 275.5 (21.4 ns) | 401.3 (27.1 ns) |
| total | 343.4 (5.72 min) | 472.7 (7.88 min) |

With the deck as placed, the characterisation took 499.6 s (8.33 min) at ss, 419.2 s of it in the sweep, and 509.1 s (8.48 min) at ff, 435.5 s in the sweep. The window adds 5.85 ns to the sweep deck, and the characterisation grew by a third or more against the 6.6 to 6.8 CPU minutes of the last sign-off run. We found no cut in the other decks that pays for it. A data-path deck stopped at 2.1 ns instead of 2.6 ns saved 1.6 s and moved the rise and fall skew by 0.7 %, and the step limits of the sweep and threshold decks were ruled out before (Characterisation cost: the clock sweep holds the time, What we changed). The lane deck, with the four behavioural neighbour sources and one trace in place of two, ran at 3.59 CPU s a simulated bit (641 s), against 3.80 to 4.44 in the last sign-off run.

## Not covered

- ff, and the crosstalk at the lane's own code. The lane deck runs with the neighbours switching but does not measure it.
- Crosstalk between the clock lanes and the distribution's spines.
