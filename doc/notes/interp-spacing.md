# Slicer clock spacing under mismatch

D and E come from separate mixers in `pi` and separate chains in `ckbuf`, and the loop centres E on the data crossings, so any error in the D to E spacing moves the D sampling instant by the same amount. The `spacing` bench (`tclsh benches/spacing.tcl`) measures that error with threshold mismatch on every device of the path from the last stage of the clock distribution to the slicer clock outputs.

## Testbench

- Each deck holds the last stage of both distributions, `pibias`, `pi` and `ckbuf`. The last stage is cut from the `ckdist` netlist by `spacing::last_stage` (`benches/lib/spacing.tcl`): the wire segment into the far half-pitch repeater, that repeater, the wire to tap 15, the cross-coupling and both tap buffers, with their `cwire` loads. The bench drives the far end of the first wire from 8 ps pulse sources behind 100 ohm, in ideal quadrature.
- The clock loads are those of the interp bench: 4 fF of slicer on each slicer clock, the flop-pin inverters on the four phase detector and deserialiser clocks, and the two-flop receive divider on dclkd0. The divider output drives nothing, because a bench pulse on ck2 takes the static code into `pi` at 20 ps.
- Every seed gets its own copies of the two last stages, `pibias`, `pi` and `ckbuf`, made by `mismatch::shifted_copy` with `delvtrand = sigvt / sqrt(nfin) * z` on each device, sigvt being the corner's `SIGNOFF_SIGVT` (0.030 V). Sample k, cell c (0 to 4 in that order) draws from seed 5300 + 8k + c, for k = 0 to 15. The loads carry no mismatch.
- One deck per sample and code, from `uic`, 1.105 ns long. After start-up the ckbuf coupling capacitors settle with a time constant of about 150 ps, so the spacing is taken over the cycle that starts at 850 ps. In a 3 ns scratch run at tt (code 8, an earlier form of the deck) the nominal spacing at 850 ps was within 0.03 ps of its final value. A nominal deck per code, without shifts, runs alongside.
- The spacing is taken from the rising crossings at vdd/2 of clkd0, clke0 and clkd1: from each clkd0 edge to the next clke0 edge against a quarter period (31.25 ps), and to the next clkd1 edge against half a period (62.5 ps). The worst error is the one of largest magnitude over the samples.
- Two ngspice runs at a time, one thread each. The step ceiling is 4 ps at tt and ss, and a deck that stops with a timestep too small runs again at 2 ps. At ff most decks stopped so at 3 and 4 ps, so ff starts at 2 ps.

### Codes

| code | quadrant | reason |
|---|---|---|
| 15 | 0 | last code before the first quadrant boundary, I pair on one unit |
| 16 | 1 | first code after it, I pair empty with its sign flipped |
| 40 | 2 | mid-quadrant, both pairs on eight units, where unit mismatch moves the phase most |
| 56 | 3 | mid-quadrant |

## Results

Schematic figures from `signoff sim signoff/lane.toml spacing --corner C` on the working tree on bc8ffcf, runs of 22 Dec 2026 starting at 15:26 (tt), 15:31 (ss) and 15:33 UTC (ff). Errors are in ps, worst of the 16 samples, by magnitude. Sigma is the largest over the four codes of the spread over the samples.

| figure | tt | ss | ff |
|---|---|---|---|
| nominal D0 to E0, codes 15 / 16 / 40 / 56 | 31.39 / 31.36 / 31.41 / 31.40 | 31.51 / 31.51 / 31.52 / 31.55 | 31.35 / 31.35 / 31.34 / 31.34 |
| nominal D0 to D1, codes 15 / 16 / 40 / 56 | 62.19 / 62.23 / 62.22 / 62.19 | 61.81 / 61.84 / 61.89 / 61.92 | 62.33 / 62.33 / 62.33 / 62.33 |
| worst D0 to E0 error, codes 15 / 16 / 40 / 56 | 6.26 / 5.86 / 5.15 / 4.83 | 6.66 / 6.23 / 5.31 / 6.31 | 4.89 / 4.40 / 4.53 / 4.20 |
| worst D0 to D1 error, codes 15 / 16 / 40 / 56 | 6.44 / 6.76 / 5.38 / 5.39 | 7.64 / 7.63 / 8.23 / 8.22 | 5.15 / 5.26 / 5.04 / 5.07 |
| sigma, D0 to E0 / D0 to D1 | 2.49 / 2.78 | 3.12 / 3.35 | 2.06 / 2.04 |
| worst_error_ps | 6.760 | 8.229 | 5.261 |
| worst sample | s07 | s07 (D to E), s15 (D0 to D1) | s07 |
| cpu_s | 336.1 | 287.0 | 517.2 |

The project row allows 1.95 ps, one code step, so it fails at every corner by a factor of 3 to 4. The worst errors per corner are committed as `worst_ps` in `model/params/interp_spacing.json`, which the link model reads into its timing margin, and the bench's `budget_excess_ps` row holds the committed figure to within 0.01 ps above the measured one.

With the committed file in place, the bench was run once more at each corner (15:39 UTC ss, 15:42 ff, 15:49 tt). Every figure repeated, and `budget_excess_ps` read -0.001, -0.009 and 0.000 at ss, ff and tt (the last printed as -0.000 before the print was rounded). Those runs took 298.3, 507.0 and 356.3 CPU seconds, so the CPU figures carry about 7 % of noise from the other jobs on the machine.

The error hardly depends on the code. The worst samples are the same at nearly every code, and the mean over the samples is within 0.8 ps of zero, so the nominal design adds little and the spread is almost all from mismatch.

## Step control

At tt, seed 0 and the nominal decks were run with step ceilings of 4, 2 and 1 ps (scratch runs of the bench with one sample, two-cycle window, same decks otherwise). Against 1 ps, the 4 ps errors differ by at most 0.10 ps (code 16, D0 to E0), and the 2 ps ones by at most 0.02 ps. At 8 ps code 40 moved by 0.29 ps and code 15 stopped, so 4 ps is the ceiling at tt and ss. At ff the bench runs at 2 ps, which was not compared with 1 ps.

## Cost

The bench runs 68 decks a corner (16 samples and the nominal, four codes), two at a time. A deck holds 518 transistors. 256 of them are pi's retiming flops with their keepers and clock inverters, which sit still once the static code is taken.

| corner | step ceiling | cpu_s | wall (min) |
|---|---|---|---|
| tt | 4 ps (one deck again at 2 ps) | 336.1 | 4 |
| ss | 4 ps | 287.0 | 3 |
| ff | 2 ps | 517.2 | 5 |

That is about 19 CPU minutes for the three corners, against an aim of about 2 a corner, so the bench does not fit CI's budget as it stands. Cost was cut as follows:

- The distribution is its last stage only (24 transistors for both), not the trimmed spines of the interp bench.
- The code is static, so each deck needs one retiming pulse at 20 ps and no ck2 probe.
- The window is one cycle (the spacing alternates by ±0.003 ps between cycles, probably with the 2 GHz divider), and the deck stops one period after it.
- Codes 15 and 16 were tried in one deck, one code step apart. This saved about 10 % and the code-16 figures moved by up to 0.08 ps, so we kept one code a deck.
- Initial conditions on vbn and on the ckbuf coupling capacitors from a settled nominal run, and a start-up switch across the ckbuf feedback resistors, did not shorten the settling. The start-up transient of pi disturbs the coupling capacitors after time zero.

A smaller deck would need fewer samples or codes, or would leave pi's static retiming flops out in favour of ideal held lines. We did neither, because the review's fix names every device of pi.

## Cause

The spread comes from ckbuf. In scratch runs of sample s07 at tt, code 15 (about 2.5 sigma), the shifts were kept on one part at a time:

| shifts on | D0 to E0 (ps) | D0 to D1 (ps) |
|---|---|---|
| none (nominal) | 31.40 | 62.19 |
| every cell | 37.56 | 68.96 |
| ckbuf only | 37.01 | 68.83 |
| ckbuf CML stages and bias only | 34.10 | 67.37 |
| ckbuf inverter chains only | 34.17 | 63.76 |
| last stages, pibias and pi only | 32.04 | 62.46 |

In that sample the D-side first CML pair holds a 48 mV offset. The mixer output at tt crosses with about 7 mV/ps (140 mV amplitude at 8 GHz), so the offset moves the crossings by several ps in opposite directions for clkd0 and clkd1. The CML stages limit, and the AC coupling that follows cannot undo a duty error. The self-biased inverter chains add about as much again to the D to E spacing, since each output has its own chain of 2, 6 and 12-fin inverters. The design review's estimate took only the mixers' unit tails. In this sample the last stages, pibias and pi together move the D to E spacing by 0.6 ps.

ckbuf is unchanged in the design. Wider input pairs only scale the offset with the square root of the fins, so a factor of 4 would need sixteen times the fins. A trim of each ckbuf channel's offset, or a faster edge at the ckbuf input, would act on the cause. Until then the row stays open, and the link model carries the measured spacing error. Three attempts on the cells since then, with a split of the spread over the whole seed set, are in `interp-spacing-attempts.md`. The best takes the worst error at tt to 3.00 ps.
