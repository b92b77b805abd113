# Slicer clock spacing: cause and design attempts

The D0 to E0 and D0 to D1 spacing errors under mismatch are set almost entirely by `ckbuf`. In its first form about half of the spread came from the offsets of the two CML pairs and about half from the output inverters, most of that from the first inverter of each chain. We made three attempts on the cells. The second one, an offset loop around the CML stages with a stronger first inverter and middle inverter, brings the worst error at tt from 6.76 ps to 3.00 ps. That is still above the 1.95 ps of the project row, so the row stays open. No attempt is in the cells yet. Attempt 2 has been run at tt only, and the lane, rxdig and spacing benches at ss and ff must pass with it, and the committed spacing file follow it, before it is taken.

## Variance split

Each run is the spacing bench's deck with the shifts of only the named cell or devices of every sample, the others nominal. The runs were scratch copies of the bench on the netlists of bc8ffcf at tt, with 16 samples (seeds as in the bench) but only codes 15 and 40 to save time. With every cell shifted the scratch run gives the bench's own figures at those codes (6.26 ps and 6.44 ps). The worst error includes the nominal error of about 0.1 ps (D0 to E0) and 0.3 ps (D0 to D1).

| shifts on | sigma D0 to E0 (ps) | sigma D0 to D1 (ps) | worst D0 to E0 (ps) | worst D0 to D1 (ps) |
|---|---|---|---|---|
| every cell | 2.45 | 2.73 | 6.26 | 6.44 |
| last distribution stages | 0.11 | 0.12 | 0.35 | 0.49 |
| pibias | 0.00 | 0.01 | 0.16 | 0.33 |
| pi | 0.81 | 0.22 | 1.79 | 0.51 |
| ckbuf | 2.43 | 2.74 | 5.71 | 6.19 |
| ckbuf, first CML stage and its tails | 1.14 | 1.96 | 2.15 | 4.57 |
| ckbuf, second CML stage and its tails | 0.47 | 0.65 | 0.99 | 1.43 |
| ckbuf, output inverters | 1.53 | 1.72 | 3.08 | 4.71 |
| ckbuf, first inverter only (2 fins) | 1.22 | 1.46 | 2.87 | 4.69 |
| ckbuf, middle and output inverters | 0.85 | 0.78 | 1.91 | 1.58 |

The first inverter is AC coupled and biased through its own feedback resistor. We think this takes out only part of its threshold shift, because the resistor holds the mean of its rail-to-rail output at the mean of its input rather than its duty at 50 %, and the 2-fin devices carry 21 mV of threshold sigma each. The CML stages limit, so their offset becomes a duty error that the later AC coupling cannot undo. pi alone gives 0.8 ps sigma on the D0 to E0 spacing, so a worst error under 1.95 ps needs pi's share reduced as well.

## Attempts

| attempt | change |
|---|---|
| 1 | The mixer outputs are AC coupled into the first CML pair (10 fF), and each gate of that pair is biased through 40 kohm from the opposite output of the second stage. The DC loop holds the differential mean of the second stage output near zero, so its duty stays near 50 % against the pair offsets of both stages. |
| 2 | Attempt 1, with the first inverter of each chain at 8 fins instead of 2 (its coupling capacitor 10 fF and feedback resistor 20 kohm, so the divider and the 200 ps time constant stay as they were) and the middle inverter at 12 fins instead of 6. |
| 3 | Attempt 2, with pi's unit tails at 16 fins instead of 4 and the pibias diode at 32 fins instead of 8, so the unit current stays half the reference. |

The figures are schematic figures at tt. The full spacing bench figures of attempt 2 and the baseline come from `signoff sim signoff/lane.toml spacing --corner tt`, and the interp figures from `signoff sim signoff/lane.toml interp --corner tt`, each a signoff sim of a scratch copy of the working tree on bc8ffcf (attempt N, or unchanged for the baseline). The figures marked "two codes" come from the scratch copy of the bench described above, with every cell shifted.

| figure | baseline | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| sigma D0 to E0 / D0 to D1, two codes (ps) | 2.45 / 2.73 | 2.07 / 1.93 | 1.19 / 0.90 | 1.09 / 0.92 |
| worst D0 to E0 / D0 to D1, two codes (ps) | 6.26 / 6.44 | 4.98 / 5.09 | 3.00 / 1.81 | 2.74 / 1.81 |
| sigma D0 to E0 / D0 to D1, bench (ps) | 2.49 / 2.78 | not run | 1.20 / 1.02 | not run |
| worst_error_ps, bench | 6.76 | not run | 3.00 | not run |
| step_max_ps | 2.216 | 2.361 | 2.396 | not run |
| step_min_ps | 1.734 | 1.657 | 1.580 | not run |
| codes / glitch_edges | 64 / 0 | 64 / 0 | 64 / 0 | not run |
| step_max_ps, cwire doubled | 2.115 | 2.251 | 2.278 | not run |
| ckbuf_margin | 32.03 | 14.47 | 25.82 | not run |
| swing_mv / tau_ps | 140.1 / 47.3 | 124.9 / 47.5 | 129.1 / 47.3 | not run |
| duty_min_pct / duty_max_pct | 48.3 / 49.0 | 48.5 / 49.2 | 48.5 / 49.1 | not run |
| power_mw (pi, pibias, ckbuf) | 1.191 | 1.185 | 1.240 | not run |
| energy_pj_bit (pi, pibias, ckbuf) | 0.0745 | 0.0740 | 0.0775 | not run |

In attempt 2 the worst D0 to E0 error is in sample s07 at code 15 (3.00 ps), and the worst D0 to D1 error in s07 at code 16 (2.14 ps). The nominal D0 to E0 spacing is 31.30 to 31.39 ps and the nominal D0 to D1 spacing 62.37 to 62.41 ps over the four codes. The interp rows are met in every attempt that was run, but the loop of attempt 1 costs some of their margin. The mixer swing at ckd falls from 140 to 125 and 129 mV, the largest step grows from 2.22 to 2.40 ps and the smallest falls from 1.73 to 1.58 ps, and ckbuf_margin falls from 32.0 to 14.5 and 25.8 (25.6 to 13.0 and 21.5 with cwire doubled). We think the stage-2 signal that reaches the pair gates through the feedback resistors couples back onto the mixer output through the 10 fF. The supply power of pi, pibias and ckbuf rises by 4 % in attempt 2.

Attempt 3 takes only 0.1 ps off the D0 to E0 sigma, so the unit tails are not the main part of pi's share. It also cost more simulator time (236 against 161 CPU s for the same decks), and we did not run the interp bench on it.

## Cost

Attempts 1 and 2 add no transistor to the decks. The scratch runs of the same 34 decks took 176.7 CPU s (baseline), 178.1 (attempt 1), 161.3 (attempt 2) and 236.3 (attempt 3), with 1, 0, 0 and 3 of them run again at the 2 ps ceiling. The full bench at tt took 328.8 CPU s on the baseline and 352.0 with attempt 2, run one after the other (one deck run again in each), which is 7 % more. A first run of attempt 2 half an hour earlier took 459.3 CPU s for the same decks and figures, so runs made at different times differ by up to a third with the load on the machine. The interp bench took 369.6 and 351.2 CPU s (tt, and cwire doubled) with attempt 2, against 349.3 and 338.9 for the baseline.

## Settling

The offset loop of attempt 1 adds a 400 ps time constant at the CML input. In scratch runs of attempt 2 at tt, code 15, samples s00 and s01 and the nominal deck, the spacing in the cycle from 2850 ps differed from that in the cycle from 850 ps by at most 0.05 ps, so the bench's window still falls on a settled clock.

## What remains

After attempt 2 the spread at tt is about 1.2 ps sigma, shared between pi (0.8 ps on the D0 to E0 spacing) and what is left in ckbuf. We did not split pi or the remaining ckbuf share further, and ss and ff were not run on any attempt, since no attempt came near 1.95 ps. The committed `worst_ps` for the link model would have to follow any change taken into the cells.
