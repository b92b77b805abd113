# Characterisation cost: the clock sweep holds the time

The `lane` and `model` benches characterise the blocks at each corner in their own run folder, and neither reads the other's results. Until now the model bench read the lane bench's decks back from a store under `build/simcache`, so its `characterisation_cpu_min` repeated the lane bench's figure without simulating. The store is gone, and every bench now pays for its own characterisation. We therefore had to make the characterisation itself cheaper, towards the 10 CPU minutes a corner of the budget.

Each deck now runs in its own subshell, so `spice::run_decks` reads the CPU of every ngspice run apart. The bench writes them to `characterisation_cpu.csv` in its run folder, one row a deck with its group, and `characterisation_cpu_min` is their sum.

## Where the CPU went

The baseline is `signoff sim signoff/lane.toml model --corner ss` at dd74e5b (the baseline run at ss below), with the store empty. Seconds are the analysis time in each deck's log. The two impedance decks print none and took well under a second. The aperture decks overwrite their logs at each bisection step, so their row is the bench's total less the others.

| group | decks | CPU s at ss | share |
|---|---|---|---|
| driver | `driver_up`, `driver_down`, `driver_edge` | 0.7 | 0.1 % |
| data path | `datapath` | 30.6 | 2.2 % |
| aperture | `aperture_rise`, `aperture_fall`, 9 steps each | 3.6 | 0.3 % |
| thresholds | `threshold0` to `threshold2` | 94.4 | 6.9 % |
| clock sweep | `sweep0` to `sweep2` (407, 409, 417 s) | 1232.7 | 90.5 % |
| total | | 1362 (22.7 min) | |

A 2.5 ns copy of `sweep0` spent 92 % of its time loading the transistor models (`rusage all`), and the decks ran at the 2 ps step cap for most of their length. Their cost is therefore the number of transistors times the simulated time times the Newton iterations a step. The simulated time is set by the interpolator, which takes a new code only on a word clock edge, so 64 codes need 64 words of 500 ps.

## What we changed

- All 64 codes run in one sweep deck instead of three. Each deck spends about 1.5 ns on reset before its first code. The first 4 ns of each deck also read the clock receiver up to 1.1 ps early, because its 40 fF input coupling settles through 50 kohm, so the three decks put steps of up to 4.6 ps into the delay table at codes 21 and 42.
- The sweep deck trims each clock distribution to what drives the lane's taps (15 and the probed 1, 7 and 13) with two stages of load beyond it (`spice::trimmed_cell`). The far spine stays whole. Of the near spine the launch repeater and its first stage stay, so the root sees its real load. This keeps 144 of the 252 transistors of each ckdist.
- The four slicers in the sweep and in the data-path deck hold trim 32 alike, so one copy of the static trim decoder, with its multipliers raised four times, drives the legs of all four (`spice::shared_part`). Each slicer keeps its own latch, input pair, tail and legs. This removes 156 transistors from each deck.
- The sweep, data-path and threshold decks run at reltol 1e-2. Their edge times and decisions are set by the 2 ps step cap.
- The bench clocks of the sweep are behavioural sources with the same trapezoid as the pulse sources. ngspice sets a breakpoint at every corner of a pulse source and restarts its step there, which took 28 % of the steps of the sweep at ss.

We measured each change on a 5 ns copy of `sweep0` from the baseline (codes 0 to 6, at ss) against the deck as it was.

| change | Newton iterations | slicer clock edges |
|---|---|---|
| trimmed ckdist | same | within 0.001 ps |
| reltol 1e-2 (was 3e-3) | -5 % | within 0.01 ps |
| shared trim decoder | same, 11 % fewer transistors | within 0.008 ps |
| behavioural bench clocks | -22 % (-28 % of the steps in the whole 64-code deck) | 0.17 to 0.29 ps later over all 64 codes |

We rejected the following changes.

| change | result |
|---|---|
| 4 ps step cap in the sweep | edges 1.8 to 2.2 ps later |
| 2.5 ps step cap in the sweep | edges 0.40 to 0.48 ps later, 15 % fewer iterations |
| Gear integration | edges 1.8 to 2.0 ps later, no saving |
| abstol 1e-9, vntol 1e-4 | 10 % more steps |
| trtol 14 | no change (the cap sets the step) |
| 5 ps step cap in the threshold decks | four of the 12 slicers read another level in the second run |

## Result

The `model` bench ran at tt, ss and ff side by side, one ngspice each (`LANE_NGSPICE` now defaults to 1), as three `signoff sim signoff/lane.toml model --corner C` runs of the working tree (the second runs below). CPU seconds are from `characterisation_cpu.csv`.

| group | baseline ss | ss | tt | ff |
|---|---|---|---|---|
| driver | 0.7 | 0.8 | 1.2 | 0.9 |
| data path | 30.6 | 33.3 | 34.9 | 35.8 |
| aperture | 3.6 | 7.7 | 8.2 | 7.9 |
| thresholds | 94.4 | 104.4 | 105.2 | 99.8 |
| clock sweep | 1232.7 | 777.3 | 779.8 | 798.7 |
| total, CPU minutes | 22.7 | 15.4 | 15.5 | 15.7 |
| wall minutes of the characterisation | 9.2 (three ngspice) | 15.5 | 15.6 | 15.8 |

Run alone at ss, beside the lane deck of a `lane` bench for its first half (a third `signoff sim` run at ss), the characterisation took 13.8 CPU minutes and 13.9 wall minutes: 726 s in the sweep, 70 s in the thresholds, 28 s in the data path and 7 s in the rest. Its figures equal those of the second run at ss exactly.

CPU time on this machine depends on what else runs. The data-path deck of the ss run took 18.5 CPU s alone and 33.3 s beside the two other corners, and the same threshold deck took 32.5 s in the baseline and 21.6 s in a later run, so only rows of runs made side by side compare closely. The baseline's three sweep decks also ran side by side, so the sweep rows above compare: 1233 s against 777 s at ss.

The characterisation does not meet the 10 CPU minutes. The sweep deck is 84 % of it. It holds 64 words of 500 ps at the 2 ps step cap (17,100 steps at ss, 3.9 Newton iterations a step) over about 1,300 transistors, and each of the three is set by the design or by the accuracy the model needs.

## One ngspice a bench

signoff counts a command bench as one core, so `LANE_NGSPICE` now defaults to 1 and CI can give signoff a `-j` equal to the cores. With one deck for the sweep, a higher count shortens only the aperture search, so the bench loses little wall time by it. The `lane` bench at tt with `LANE_NGSPICE=1` (`signoff sim signoff/lane.toml lane --corner tt`, beside the baseline run at tt) spent 13.9 CPU minutes on the characterisation and 14.7 on the whole-lane deck (5.19 CPU s a bit), and the bench took about 30 wall minutes up to its AMI step.

## Figures before and after

We ran the baseline at tt as well, from an export of dd74e5b (`signoff sim signoff/lane.toml model --corner tt`, 24.2 CPU minutes with two ngspice), but not at ff. The table compares the figures that the model reads, after against before at the same corner.

| figure | ss | tt |
|---|---|---|
| clock delays, codes 0 to 20, 30 to 41, 51 to 63 | +0.16 to +0.28 ps | +0.16 to +0.32 ps, code 0 up to +0.43 ps |
| clock delays, codes 21 to 29 and 42 to 50 | -4.4 to +4.5 ps | -1.7 to +1.9 ps |
| sampling offset | 0 | 0 |
| slicer thresholds | code 16 -0.49 mV, the rest 0 | 0 |
| data delay | +0.008 ps | +0.003 ps |
| rise and fall skew | -0.007 ps | -0.021 ps |
| driver impedance and edge | 0 | 0 |

The clock delays moved later by 0.2 to 0.3 ps at almost every code, which is the behavioural bench clocks. Code 0 moved by 0.43 ps at tt, because it is read while the clock receiver still settles from the start of the deck. Going back to pulse sources would bring every code but the old boundary ones within 0.05 ps of the baseline, at about 3.5 CPU minutes a corner. Code 16 read its threshold one final window (0.49 mV) lower at ss.

With the same model code (`python3 -m model.report` on copies of both characterisations) the model's figures moved as follows.

| figure | ss before | ss after | tt before | tt after |
|---|---|---|---|---|
| INL peak to peak, D0 (ps) | 4.54 | 2.14 | 2.14 | 1.50 |
| INL peak to peak, D1 (ps) | 5.85 | 4.20 | 2.28 | 1.15 |
| `timing_margin_ui` | 0.334 | 0.394 | 0.537 | 0.564 |
| `lock_cycles` | 70 | 65 | 92 | 71 |
| `dither_ratio` | 0.315 | 0.314 | 0.479 | 0.482 |

The steps at codes 21 and 42 in the baseline came from the deck boundaries, not from the interpolator, so the INL and the timing margin of the baseline were pessimistic.

## Fewer codes in the sweep

The sweep now simulates 40 of the 64 codes: every even code, and codes 1 and
15 of each quadrant, so that both sides of every quadrant boundary are
simulated. The other 24 odd codes are placed halfway between their
neighbours (`timing::fill_codes`, which takes the short way round the
period). Inside a quadrant the delay follows the code smoothly, because the
characterisation has no mismatch.

We checked this on the clock delays of the whole run of a9f56ff, which
simulated every code. Against their simulated delays the placed codes
differed by 0.18 ps at most, and by 0.027, 0.029 and 0.084 ps rms at tt, ss
and ff. The codes just after a boundary would have differed by up to 0.23 ps,
which is why they are simulated.

The `model` bench at tt (`signoff sim signoff/lane.toml model --corner tt`,
on the working tree, with other jobs on the machine) then
took 9.7 CPU minutes for the characterisation, 474 s of it in the sweep. Its
delays differed from those of the a9f56ff run at tt by 0.04 ps on average at
the simulated codes and 0.06 ps at the placed ones, 0.16 ps at most.

## Open

The clock receiver's input coupling still reads the first eight codes up to 1.1 ps early at ss, as it did before. An initial condition on the coupling node and on the far-end pad at their running levels would remove it at no cost in CPU, but it moves those codes by as much, and we have not done it yet.
