# Planted fault: a mis-sized driver slice

txdrv has four equal output slices, each a 160-fin pmos_slvt pull-up, a 120-fin nmos_slvt pull-down and 80 ohm times rscale. The planted slip (`tests/faults/driver_slice.patch`) gives the pull-down of slice 4 12 fins instead of 120, a dropped digit. It is caught by the model bench in `model.timing_margin_ui` (0.25 UI or more).

## Result

| run (model bench at ss, schematic) | pull-up / pull-down (ohm) | rise and fall skew (ps) | timing_margin_ui | lock (words) |
|---|---|---|---|---|
| clean | 44.4 / 43.9 | -8.0 | 0.336 | 82 |
| n12 (the planted slip) | 44.4 / 57.0 | -14.4 | 0.056 | 2500 (no lock from some starts) |

In the sign-off run of commit 3828a55 signoff planted the patch in a copy and reran the model bench at every corner: the timing margin read 0.497, 0.099 and 0.504 UI at tt, ss and ff (skew -7.6, -14.4 and -4.7 ps), so the fault was caught at ss.

The two runs in the table are `LANE_NGSPICE=2 signoff sim signoff/lane.toml model --corner ss` on copies of the working tree of 20 December (ckdist in the clock path with fifteen transistor copies of piin where the equivalent inputs now sit, the cheaper clock sweep and the rise and fall skew in the model), the second with the patch applied and `make netlists` rerun. Each took about 30 CPU minutes of characterisation. The slip fails timing_margin, and lock_model with it.

## First attempts, before the model saw the skew

The figures below were made before the model took the rise and fall skew of the data path (see the note on the model's rise and fall skew), on copies of commit 357f87e. At that time no single-slice slip brought the margin below 0.25 at ss, and the p16 slip was first chosen for the patch.

## How the model bench sees the driver

The model's Thevenin source takes the mean of the characterised pull-up and pull-down impedances and the mean 10-90 % edge at the pad, so a slip on one side only counts half. The forwarded clocks pass through their own txdrv, so a slip also reaches the clock sweep. There an unequal pull-up and pull-down moves the duty cycle at the ckrx output, which can change the interpolator's INL and the spacing of D0 and D1.

## Slips tried

Every slip is on slice 4. The driver figures come from scratch decks at ss with the cell netlists of 357f87e: the impedance from two points 50 mV about vdd/2 and the edges into the pad, as the lane bench measures them, and the duty cycle at the ckrx output of one forwarded-clock line (txdrv, pads, trace3, ckrx, 160 fF) from an 8 GHz source with a 50 % duty, averaged over the 11 or 12 cycles after 1.6 ns. The bathtub width comes from `model.build` and `model.report` on an earlier ss characterisation whose driver figures were edited to the slip's and whose clock delays were kept. For p16 and r800 that width equals the model bench's own to the last digit, because the bathtub depends only on the pulse response.

| slip | pull-up / pull-down (ohm) | rise / fall (ps) | clock duty (%) | bathtub (UI) | timing_margin_ui, model bench |
|---|---|---|---|---|---|
| none | 44.4 / 43.9 | 19.7 / 19.1 | 50.9 | 0.734 | 0.453 |
| p16: pmos nfin 160 to 16 | 57.3 / 43.9 | 22.7 / 18.6 | 49.3 | 0.694 | 0.282 |
| n12: nmos nfin 120 to 12 | 44.4 / 57.0 | 19.5 / 22.2 | 52.7 | 0.694 | not run |
| p1600: pmos nfin 160 to 1600 | 36.9 / 43.9 | 27.4 / 29.1 | 55.3 | 0.748 | not run |
| n1200: nmos nfin 120 to 1200 | 44.4 / 36.6 | 26.1 / 23.5 | 47.1 | 0.751 | not run |
| r800: 800 ohm in place of 80 | 55.8 / 55.2 | 23.4 / 22.7 | 51.1 | 0.657 | 0.376 |
| r8: 8 ohm in place of 80 | 44.5 / 46.3 | 17.9 / 17.3 | 50.8 | 0.724 | not run |
| rvt: both devices rvt | 47.3 / 46.7 | 20.3 / 19.5 | 50.9 | 0.716 | not run |
| sram: both devices sram | 49.1 / 50.3 | 20.6 / 20.1 | 50.6 | 0.700 | not run |

The clean margin is the ss figure of the sign-off run of 5270f56. The model, its bench and every cell are the same in 357f87e, and the report uses fixed seeds. The two fault runs are `signoff sim signoff/lane.toml model --corner ss` on copies of 357f87e with the slip applied and `make netlists` rerun. They took 1,975 CPU seconds (p16) and 1,968 CPU seconds (r800).

p16, the dropped digit on the pull-up, was the slip first written into the patch. It lowered the margin most, although r800 narrows the bathtub more. The D0 wall distance fell from 14.15 ps to 8.80 ps. The narrower bathtub takes 1.25 ps of that, the larger D0 INL (4.02 to 5.16 ps) 1.13 ps, and the larger locked excursion (4.71 to 6.90 ps) 2.19 ps. The remaining 0.78 ps is the shift of the mean locked instant. A margin of 0.25 UI needs a wall distance of 7.81 ps, so p16 fell short by about 1 ps. In the r800 run the locked excursions were small (1.7 and 1.8 ps), and the margin stayed at 0.376. That run also made four quarter turns over the lock starts and read a dither ratio of 1.01.

The pull-up slip p16 was not run again with the skew in the model. Since the clean driver's rising crossings already lead the falling ones by 8 ps at ss, a weaker pull-up moves the two together, and the model should read p16 as no worse than the clean driver in its skew term. The pull-down slip adds to the existing skew, which is why it is the one planted.

## Not run

- The model bench on the other slips, and on any slip at tt and ff, where the clean margins are larger.
- The lane bench with any slip. Its transistor lane sees the unequal edges directly.

In the sign-off run of commit a9f56ff the slip read 0.519, 0.243 and 0.559 UI at tt, ss and ff, against 0.564, 0.394 and 0.600 UI for the clean driver, so it is still caught at ss, by 0.007 UI. At b1af3d2 the gap at ss was 0.20 UI (0.200 against 0.402); it is now 0.15 UI. Between the two runs the loop filter got its step register and hold, the model's loop latency went from 5 to 8 words and the sweep lost its deck-boundary steps (lane-sweep-deck-start.md); which of them narrowed the gap has not been traced. A slip that leaves the slice a little stronger would pass, so this figure is worth watching in every run.

With the model's loop latency raised to nine words (loop-latency-from-rtl.md) and the sweep on 40 simulated codes, the model bench at ss read 0.236 UI with the slip and 0.375 UI without it (`signoff sim signoff/lane.toml model --corner ss`, once on a copy with the patch applied and once on the clean tree). The slip is caught there by 0.014 UI. tt and ff were not run with the slip.
