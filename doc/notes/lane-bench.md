# lane: the lane bench and its characterisation

`benches/lane.tcl` measures the blocks the link model needs at one corner, writes them into the run folder, and then either runs the model (`model`), trains the RTL on the model and runs the transistor lane at the code and trims it found (`lane`), or runs the transistor lane at the code placed from the measured delays with every trim at 32 (`placed`). signoff runs it from the project root with the corner in the environment.

## Characterisation

Every deck includes the header and cell netlists that signoff writes, the channel and the levels in `spice/`, and runs with `.options klu`. The decks run one after the other, one ngspice process at a time, because signoff counts a bench as one core. The environment variable `LANE_NGSPICE` raises that count for a bench run alone.

| deck | what it holds | what it gives |
|---|---|---|
| `driver_up`, `driver_down` | txdrv with its pad held at vdd/2 +- 25 mV | output impedance, pull-up and pull-down |
| `driver_edge` | txdrv into one pad cell, input edges as the bench clocks | 10-90 % rise and fall at the pad |
| `datapath` | transmit path, channel with both neighbours held low, pad, rxfe and the four slicers clocked low, 2.6 ns | launch edge, crossing phase at the slicer input, data delay |
| `aperture_rise`, `aperture_fall` | one slicer, 100 mV steps moved against the clock, nine bisection steps | sampling instant after the clock edge |
| `threshold0` .. `threshold2` | one slicer behind pad and rxfe for each of 13 trim codes | threshold against trim code, within a 0.5 mV window |
| `sweep0` .. `sweep2` | clock path and its loads only, 21 or 22 codes each | clock edges of the four slicers at every code |

The clock sweep deck holds all 64 codes in one run (three decks at first, see lane-sweep-deck-start.md) and both clock lanes (driver, trace, receiver and the sixteen-lane distribution, trimmed to the stages that drive the measured taps and their loads, with the interpolator input loads), pibias, pi, ckbuf and the four slicers with their input resting 60 mV above vref. In place of the phase detectors and the deserialiser it carries the deserialiser's own word clock divider, so the interpolator retimes its code on ck2 exactly as in the lane, and every flop and latch that the slicer-side clocks drive in sepd and deser4, with its data held (see the note on the clock sweep's cost). The code changes half-way between word clock edges, which are predicted from an estimate of the first edge for the corner. A deck whose code changes fall within 60 ps of a word clock edge is run once more from the first edge it measured, and fails the bench if that misses too.

The slicer threshold search steps each pad through a ladder of levels, one level a clock cycle, and the count of zeros narrows the window: 13 levels over the pad's range from ground to vref + 250 mV, then twice 11 levels. The lowest codes read 1 at every level down to ground (at tt, code 0). They are written apart, under `slicer_threshold_below_mv`, with the pad floor (-vdd/2) as the bound, because their threshold lies outside the range the pad can reach.

The slicer's input-referred noise is not simulated. `characterisation.json` carries 1 mV rms as a stated estimate, with a note saying so.

## Files written

| file | written by | contents |
|---|---|---|
| `characterisation.json` | every mode | the corner, the figures above and the threshold table |
| `clock_delays.csv` | every mode | 64 rows of absolute delay from the bench CKI edge to each slicer clock edge |
| `lane_run.json` | `lane`, `placed` | every bit each driver sent, the start of bit 0 at each driver input and at the slicer input, the compared bits and the transistor eye over them |

## The transistor lane run

The receive path leaves reset at 0.8 ns. Words are read from the word clock edge one nanosecond after the first, and 17 words (136 bits) are compared. The run stops 0.4 ns after the last word it reads.

The eye is taken over exactly the compared bits. Bit 0 is located at the slicer input by its crossings and by aligning mid-bit decisions with the sent bits, so the receive latency drops out. The same is done at the victim's and the neighbours' driver inputs for `lane_run.json`.

The bench also prints where the data slicers sample. `sample_offset_d0_ui` and `sample_offset_d1_ui` are the circular mean, over the compared bits, of each slicer's clock edges plus its sampling offset, taken against the middle of the eye-width opening at vref. `sample_offset_ui` is the one of the two with the larger magnitude, with its sign (positive is late). `code_offset` is the code run minus the code placed from the delays, taken modulo 32 codes into -16 to 15. `cpu_s_per_bit` is the CPU time of the whole-lane ngspice run divided by the bits it simulates, and `characterisation_cpu_min` the CPU time of every characterisation deck. Both come from the shell's `times` over the ngspice processes.

## Cost

The first figures below are from before the characterisation was cut down; characterisation-cost.md has the later ones. Figures from the `signoff sim` runs of the `lane` bench with the project's own flops in sepd, deser4 and the launch register. Totals are CPU from the shell's `times`; the single decks show ngspice's analysis time.

| part | simulated | CPU at tt | CPU at ss |
|---|---|---|---|
| data path deck | 2.6 ns | 60 s | 62 s |
| slicer thresholds, three decks | 13, 12 and 12 cycles of 13 or 12 slicers | 100 s | 103 s |
| clock sweep, three decks | 11.8 ns each | 29 to 30 min together | 27 min together |
| whole characterisation | | 30.8 and 32.0 min (two runs) | 29.8 min |
| whole-lane deck | 10.7 ns, 172 bits | 4.16 s a bit | 4.06 s a bit |

The sweep misses its target of 10 CPU minutes by a factor of three. Short scratch decks at tt (1.5 ns each, under build/dev/lane) show where the time goes:

| scratch deck | CPU per simulated ns |
|---|---|
| clock path alone (both clock lanes, pibias, pi, ckbuf), clocks loaded by capacitors | 8.4 s |
| four slicers on ideal clocks | 4 s |
| both phase detectors and the deserialiser on ideal clocks, inputs static | 21 s |
| the sweep deck as run (clock path and every load) | about 50 s |

The phase detectors and the deserialiser hold most of the cost even with their inputs static, because every flop switches internally on each 8 GHz clock edge. They stayed in the deck at first, since their clock pins are real loads and the interpolator needs the word clock. The note on the clock sweep's cost describes how they were replaced by the word clock divider and the clocked cells alone. A 5 ps print step instead of 2 ps saved 20 % in the clock-path deck but moved the clock edges by about 1 ps, and a reltol of 1e-2 instead of 3e-3 saved 10 %; neither is used.
