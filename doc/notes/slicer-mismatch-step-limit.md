# Slicer mismatch bench: the transient stops in the first regeneration

The first decks of the slicer mismatch bench (one slicer on rxfe, clocked at
4 GHz through 100 ohm with 20 ps edges, the hold latch and two flops on q)
stopped with "timestep too small ... trouble with node ck" within the first
evaluation, about 10 to 25 ps after the first rising clock edge. The latch
nodes were part way through regeneration, and the step had collapsed to
1e-23 s, so the solver did not recover at any step.

- Seen in scratch decks under build/dev/slicermm/probe at tt. It failed at a
  `.tran` step limit of 8, 10 and 20 ps, with or without `uic`, with gear
  integration, with reltol 3e-3, with cwire on every bench net, and at 8 GHz
  with 15 ps edges even at 5 ps. `.options chgtol=1e-16` let some 10 and
  20 ps decks run but not all.
- Fix: the bench now clocks at 8 GHz and runs every transient at the lane's
  2 ps step limit with `chgtol=1e-16`. A transient that stops is run again
  at 1 ps and listed in `retries.log` (the figure `step_retries` counts
  them), and one that stops at 1 ps stops the bench. None stopped at 2 ps
  in the 32-seed runs at tt, ss and ff.

## Check of the step limit

We ran the bench once with a 5 ps step limit (2 ps as the fallback) on the
first two seeds (7100 and 7101) and the nominal slicer at tt, through a
scratch copy under build/dev/slicermm that differs from `benches/slicer.tcl`
only in the seed count and the step limits, and compared it with the same
seeds in the 32-seed run at 2 ps.

| threshold against vref (mV) | 2 ps | 5 ps |
|---|---|---|
| seed 7100, code 32 | -1.75 | -1.75 |
| seed 7101, code 32 | 1.25 | 1.25 |
| nominal, code 32 | 4.75 | 4.75 |
| nominal, code 63 | 94.25 | 94.25 |

Every threshold, trial code and count came out the same, at the 0.5 mV
resolution of the fine staircase. At 5 ps four transients (nominal code 63
twice, seed 7100 code 33, seed 7101 code 31) still stopped and ran again at
2 ps, and the two seeds took 10.5 CPU s each against 11.2 and 10.1 at 2 ps.
The bench therefore stays at 2 ps. The same comparison made earlier, when
each transient still started from an operating point, agreed as well.

This check was made on the earlier form of the bench, with one transient a
measurement, the slicer alone on sin and vref on 100 fF. With four slicers
on the lane's reference network, in a scratch copy of an intermediate form
on seeds 7100 and 7101 at tt, a 4 ps limit moved the nominal code-63
threshold from 86.25 to 83.75 mV and one code-32 threshold by a grid step,
and the two seeds took 17.0 and 15.1 CPU s against 18.2 and 14.7 at 2 ps.
The bench therefore stays at 2 ps.
