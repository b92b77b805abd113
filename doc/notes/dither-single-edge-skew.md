# Dither ratio with the transmit rise and fall skew

The stretch row on the dither ratio (locked dither of D0 under the single-edge rule over that under the Alexander rule, PRBS7, at most 0.70) misses at tt and ss since the model took the transmit data's rise and fall skew. The sign-off run of 3828a55 gave 1.007, 1.32 and 0.54 at tt, ss and ff with skews of -3.6, -8.0 and -2.0 ps. We looked at why, at whether the figure is sound, and at three ways of meeting the row. Nothing in the model, the RTL or the limits was changed. Every run below is the model's own `run_loop` on copies of the sign-off run's `params.json` of each corner, with only the named parameter or filter changed in a scratch copy, 600 settling words and 2,400 locked words unless stated. The scratch scripts are not kept in the repository.

## What the band does

Inside the band between the rising and the falling crossings at vref, both rules vote late on every rising transition and early on every falling one. Over PRBS7 the transitions alternate, so the net vote of a word is -1, 0 or +1 and the loop has no restoring force there. This holds for the Alexander rule too. Its net vote in a word is twice the single-edge one plus the count of rising transitions less that of falling ones (-1, 0 or +1), so its characteristic has the same band and twice the slope. We measured both characteristics open loop, moving the edge samples in 1 ps steps about the centred code (300 words a point):

| corner | rising crossings (ps from the eye centre plus half a UI) | falling crossings (ps) | flat band of the net vote (ps) | single-edge net vote a word, 3 ps either side | Alexander |
|---|---|---|---|---|---|
| tt | -3.1 to -0.6 | 0.8 to 3.6 | 0 to +1 | +4.00 / -3.26 | +8.01 / -6.53 |
| ss | -7.5 to -0.4 | 2.1 to 9.0 | +1 to +2, shallow from -5 to -3 | +1.93 / -0.09 | +3.85 / -0.18 |
| ff | -1.5 to -0.4 | 0.4 to 1.8 | about 0 | +4.03 / -4.03 | +8.06 / -8.06 |

The band does not widen the dither. It stops the loop. At the characterised skews the single-edge loop at tt sits on code 16 for 2,330 of the 2,400 words (code 17 for the rest), and at ss on code 19 for 2,382. The Alexander loop, whose limit cycle at zero skew is twice as large, survives a wider band and then stops as well (code 16 for 2,331 words at tt, code 19 for 2,389 at ss). The ratio misses because the reference has collapsed too, not because the single-edge dither has grown. The explanation in the pending list is therefore only half right: the votes balance in the band, but under both rules, and the dither they leave is smaller than without the skew.

Sweeping `tx_skew_ps` on each corner (seeds 7 and 11, and 13 at tt) shows the hand-over. The rms columns are means over the seeds.

| skew (ps) | tt single-edge / Alexander rms (ps) | tt ratio | ss ratio | ff ratio |
|---|---|---|---|---|
| 0 | 1.40 / 2.87 | 0.48 to 0.49 | 0.32 | 0.52 |
| -1 | 1.33 / 2.84 | 0.46 to 0.47 | | |
| -2 | 0.94 / 2.74 | 0.33 to 0.36 | 0.40 to 0.41 | 0.53 to 0.54 |
| -3 | 0.48 / 2.48 | 0.18 to 0.20 | | |
| -4 | 0.24 / 0.31 | 0.65 to 0.84 | 0.78 | 0.04 to 0.07 |
| -5 | 0.21 / 0.14 | 1.02 to 1.83 | | |
| -6 | 0.43 / 0.36 | 0.40 to 1.94 | 0.94 to 1.00 | 0.67 to 1.40 |
| -8 | 0 / 0.62 | 0 | 0.83, or unbounded (Alexander rms 0) | |
| +2 | 0.96 / 2.74 | 0.33 to 0.36 | | |
| +4 | 6.2 / 0.23 | 26 to 28 | 0.75 to 0.76 | |

The ratio meets the row while the skew stays within about -3 ps at tt, -2 ps at ss and -4 ps at ff. Beyond that both loops stop and the ratio is a ratio of two sub-code figures. A positive skew was run at tt (+2, +4 and +8 ps) and at ss (+4 ps) only.

## Is the figure sound

- Both rules run with the same seed (7), the same start code (the rounded eye-centre code), the same 600 settling and 2,400 measured words and independent neighbours, so the comparison is like for like.
- The dither is the standard deviation of the D0 instant about its own mean, not about the eye centre. A wandering loop would widen it and a static offset would not. The static offset from the eye centre is larger than the dither at ss (0.020 UI, 1.2 ps, under both rules).
- The word count is not enough once the loops have stopped. The Alexander figure at tt and ss then rests on a few dozen words spent on the neighbouring code, and it moves by a factor of two with the seed (at tt the single-edge figure stays put):

| corner | seeds 7, 11, 13, 17, 19, ratio | single-edge rms (ps) | Alexander rms (ps) | ratio with 9,600 words, seeds 7 and 11 |
|---|---|---|---|---|
| tt | 1.007, 0.450, 0.888, 0.458, 0.589 | 0.30 to 0.32 | 0.31 to 0.67 | 0.649, 0.537 |
| ss | 1.319, 1.672, 0.750, 1.001, 0.988 | 0.15 to 0.34 | 0.12 to 0.34 | 1.274, 0.880 |
| ff | 0.537, 0.530, 0.513, 0.540, 0.518 | 1.95 to 2.04 | 3.78 to 3.80 | 0.541, 0.530 |

At ff, where both loops still cycle, the figure is steady. At tt and ss it is not a stable measure of either detector. We have not changed the figure's definition, its seed or its word count, and the row stays as it is.

## Attempts

### 1. Loop gains within the register range

kp and ki were changed together for both rules in the scratch run (seed 7). The reset values kp 4 and ki 8 are already the largest gains the register allows, so every change makes the steps smaller.

| kp, ki | tt | ss | ff |
|---|---|---|---|
| 4, 8 (reset) | 1.007 | 1.319 | 0.537 |
| 5, 8 | 1.073 | 2.460 | 0.287 |
| 6, 8 | 0.988 | 1.148 | 1.012 |
| 8, 8 | 1.025 | 1.404 | 1.012 |
| 4, 10 | 0.958 | 1.164 | 0.543 |
| 4, 12 | 0.549 | 1.000 (both rms 0) | 0.540 |

Smaller steps stop the Alexander loop in the band as readily as the single-edge one, so no setting meets the row at tt and ss. Dropped. Lock, drift and timing margin were not run for these settings because none met the row.

### 2. A dead zone on the net vote

The loop filter was made to skip every word whose net vote is -1, 0 or +1, which is what the band produces over PRBS7. The RTL could carry this as a compare on `early - late` ahead of the shifts in `loop_filter`. It was modelled by replacing `LoopFilter.update` in the scratch run only, for both rules.

| seed | tt | ss | ff |
|---|---|---|---|
| 7 | 0.583 | 4.25 | 0.547 |
| 11 | 0.592 | unbounded (Alexander rms 0) | 0.518 |

At ss the dead zone stops the Alexander loop, while the single-edge one goes on toggling between two codes (0.61 to 0.66 ps rms). Dropped, and not proposed for the RTL.

### 3. The skew at its source

With the skew taken out (`tx_skew_ps` 0 in the scratch copy, standing for a data path without it) the ratio is 0.48 to 0.49 at tt, 0.32 at ss and 0.52 at ff, which meets the row at every corner. The sweep above says a skew of -2 ps is enough at every corner, and +2 ps at tt. The model keeps modelling the characterised skew, so this only says where the fix must be made.

We read the skew at two nodes of the lane run of 3828a55 (`lane.txt` of each corner, 67 or 68 crossings): the serialiser output `xtx.ser` at half the supply and the slicer input at vref, with each slicer-input crossing paired to its serialiser crossing.

| corner | rising less falling, serialiser output (ps) | at the slicer input (ps) | added by driver, pads, channel and rxfe (ps) |
|---|---|---|---|
| tt | -3.1 | -3.5 | -0.4 |
| ss | -5.4 | -6.8 | -1.4 |
| ff | -2.1 | -2.2 | -0.1 |

The lane run carries other patterns than the characterisation deck, so its slicer-input skews differ a little from the characterised ones. Most of the skew is already at the output of `ser2`, whose data reach the mux before its select edge, so the mux sets the timing of both edges. Clocked inverters with equal 4-fin pmos and nmos stacks drive its internal node `line`, and an inverter of 12 pmos and 10 nmos fins drives `q`. A rising `q` follows the nmos stack pulling `line` down, so rising edges that leave early point at the pmos stacks as the weaker side. The internal nodes were not saved, so this is not measured. The run that would show it is the `ser2` block on its own at ss with a real driver load, saving the mux node and `q` and printing the rising and falling delays from ck8 at each node. A resize that brings the skew at the slicer input within 2 ps at every corner would meet the row. We have not touched the schematic.

A fix must not overshoot. With a positive skew the rising crossings come after the falling ones, and between them the single-edge detector is silent. At tt with +4 ps the mirror detector found 64-word windows with no vote and made 5 quarter turns in a 3,000-word run from the centred code (33 ps peak to peak), and with +8 ps the loop made two whole turns before the stream ran out of bits and the run stopped. The Alexander rule votes in that band and does not see this. The clean skew is negative at every corner and the driver-slice fault makes it more negative (-14.4 ps at ss), so no sign-off run has had a positive skew.

## Status

Attempts 1 and 2 do not meet the row at tt and ss. Attempt 3 meets it in the model once the skew is removed at its source, and that transistor change was then made in `ser2` (see `ser2-skew.md`): mixed threshold flavours in the mux bring the skew at the slicer input to -0.88, -1.71 and -0.90 ps at tt, ss and ff, and the model bench in a copy of the tree read a dither ratio of 0.449, 0.400 and 0.548. The skew stays negative at every corner, for the reason above. Note that before the fix the single-edge dither itself was 0.32 and 0.16 ps rms at tt and ss with the sign-off seed, well under its zero-skew value (1.40 ps at tt), and that the row's figure there depended on the seed.
