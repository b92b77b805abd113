# Slicer mismatch bench

The `slicer` bench (`tclsh benches/slicer.tcl`) gives the figure
`slicer.residual_max_mv` of the specification's slicer offset row and
`slicer.cal_disagreeing_seeds` of the project's calibration row. ASAP7 has
no mismatch models, so the bench draws its own threshold shifts, runs the
trim search of `rtl/trim_search.sv` on each slicer, measures the offset left
at the code the search keeps, and checks that code once with `cal` set.

## Testbench

- Every seed gets its own copy of the slicer subcircuit from
  `$SIGNOFF_NETLIST`, in which each of the 87 devices carries
  `delvtrand = sigvt / sqrt(nfin) * z`. sigvt is the corner parameter
  (`SIGNOFF_SIGVT`, 0.030 V) and z is a standard normal draw, taken in
  device order from splitmix64 and Box-Muller in Tcl (`benches/lib/mismatch.tcl`).
  Seed k draws from 7100 + k, for k = 0 to 31. The tests hold the generator
  against published splitmix64 outputs and the draws against an independent
  Python version.
- `delvtrand` is an instance parameter of the BSIM-CMG OSDI model. In a
  scratch deck at tt a shift of +50 mV on a 16-fin nmos_slvt at 0.35 V gate
  and 0.7 V drain raised its current from 199 to 283 uA, which is exactly
  the current at 0.40 V gate with no shift. The parameter therefore lowers
  the threshold by its value. The draws are symmetric, so this does not bias
  the run.
- The slicer under test sits where D0 sits in `spice/rx.sp`. It is clocked
  at 8 GHz by a pulse with 15 ps edges behind 100 ohm, and q carries the
  hold latch of one phase detector, the flop of the other and the
  deserialiser's capture flop, clocked from the same source through their
  own 100 ohm. The two flops hold the same state, so they are one merged
  copy twice as strong (`spice::merged_cell`), which gave the same
  thresholds on four seeds and cut the CPU by 8 %.
- vref is the lane's network (`vref_source` in `benches/lane.tcl`): a vdd/2
  source, 1 kohm and `{1p*cscale}`, with `.ic` at vdd/2. E0, D1 and E1 sit
  on the same sin and vref, each on its own clock a quarter period after
  the one before, at code 32 as the lane holds them while D0 is searched.
  Their q and qb carry 3 fF each.
- At code 32 every trim leg is off, so E0, D1 and E1 are the slicer without
  its trim decoder (`spice::shared_part`), with the leg gates tied to
  ground. The decoder is static logic and carries no signal to sin or vref.
  Leaving it out cut the CPU by about 18 % on two seeds at tt, run one
  after the other, and moved one of their four thresholds by one grid step
  (0.5 mV).
- The pad source sits behind 50 ohm and rxfe, whose `cal` input is a PWL
  source. Every bench net carries {cwire}.

The power-up from `uic` kicks vref about 0.3 mV high, and 1 kohm on 1 pF
takes some 3 ns to bring it back (0.27 mV mean over the first nanosecond,
0.04 mV over the third, in a scratch deck at tt). Thresholds taken early in
a session were biased by that much, and one code-32 threshold moved by a
grid step with the order of the work. An ideal switch therefore ties vref
to its source until 10 ps before the second clock edge, inside the cycle
that every session throws away, and is open after it. With it the mean of
vref is within 0.02 mV of vdd/2 from the first nanosecond, with 0.13 mV of
kickback ripple peak to peak.

## Sessions

Each slicer copy runs one ngspice process (`ngspice -p`) fed through a
pipe, and one transient for its whole search. The transient pauses after
each run of cycles (`stop when`), the PWL sources of the pad, `cal` and the
six trim lines are extended, and it resumes. A run of cycles costs no
start-up, so a single decision costs one or two cycles.

- The pad and the trim lines move 20 ps before a rising clock edge, in the
  precharge half, with a 10 ps edge. q is read 100 ps after the edge
  (`meas`), and the transient pauses 1 ps later.
- The PWL sources hold the whole search, so a session whose transient stops
  is run again from the start at 1 ps in one transient and goes on at 1 ps
  (`step_retries` counts these; a forced stop on one seed gave the same
  thresholds).

## Search and samples

The search is the RTL's, run by `trim::advance` (`benches/lib/trim.tcl`)
on counts of 64 samples:

- start at code 32, keep a bit when the count exceeds 32, six bits;
- a result c other than 0 or 63 gets one more trial at c + 1, and the code
  whose count is nearer 32 is kept, ties to c;
- a search that ends at 0 or 63 is flagged and gets no extra trial.

ngspice's devices are silent in transient, so a simulated count is always 0
or 64. The samples are therefore drawn: sample i reads one when
vref - threshold + n_i > 0, where n_i is a normal draw of 1 mV rms, the
input-referred noise that the link model states as an estimate
(`slicerNoise` in `benches/lane.tcl`). Trial t of seed k draws its 64 values
from seed 9100 + 16 k + t of the same generator. The decision rule and the
sample count are the RTL's, the per-sample noise is a stated estimate, and
the thresholds are transistor figures.

## Thresholds

Every pad level is a whole number of 0.5 mV grid steps from vref. A
threshold is bracketed between the highest level that read 0 and the
lowest that read 1 (`trim::bracket_*`): by bisection inside a bracket, and
outwards from the known side otherwise, 4 mV first and then twice the
distance from vref. A finished bracket is one grid step wide and its
midpoint is the threshold, which is the figure the earlier rising
staircases gave.

- Every decision follows a cycle that read 0 at the same code, as on a
  rising staircase, because a 1 in the cycle before lowers the threshold by
  a few tenths of a millivolt. When the code has just changed or the last
  cycle read 1, one cycle half a grid step lower goes first and its
  decision is thrown away. It also lets the trim legs settle.
- A 0 above a 1 at the same code stops the bench.
- The threshold at code 32 (`before`) is found first, so the first trial
  costs nothing.
- A trial before the last two needs only its bit. The count exceeds 32
  exactly when the slicer reads 1 at one level set by the trial's draws
  (`trim::keep_index`), so one decision settles it. Its count is listed as
  `>32` or `<33` in the table.
- The last two codes of the search need their counts, and a bracket is
  narrowed until no draw lies inside it (`trim::bracket_count`). A
  threshold at or below -4 mV gives 64 and one at or above +4 mV gives 0,
  as the three-level probe of the earlier form did.
- The kept code is bracketed to the grid step (`after`).

The nominal slicer (no shifts) is measured once a corner at codes 32 and 63.
At code 0 it is tried first with the pad at ground. It reads 1 there at
every corner we ran, so the code-0 threshold lies below ground and the bench
reports the bottom of the pad range instead, with `nominal_code0_at_ground
= 1`. This is the slicer's own limit, not that of the source or rxfe: in a
scratch deck at tt, sin followed the pad to 0 V within 0.1 mV and the slicer
at code 0 still read 1. Below ground rxfe's off devices start to conduct and
pull vref down (to 0.14 V with the pad at -0.35 V), so lower pad levels mean
nothing. `trim_range_sigma` is therefore a lower bound at every corner, and
`trim_high_sigma` is the side that limits the range.

## Calibration check

The lane trims with `cal` set, sin tied to vref inside rxfe, while the far
end keeps sending PRBS7. The bench searches on pad levels instead, so each
seed ends with one check in the same transient. `cal` is raised, the pad
toggles PRBS7 between ground and vdd at the lane's 62.5 ps unit interval,
crossing at the edge slicers' instants as data does in the lane, and the
codes c - 1, c and c + 1 around the kept code c, where they exist, are each
held for one settling cycle and one counted decision.

The slicer agrees when all three of these hold:

- at c it reads what the search read in data with the pad at vref, which
  is a grid level: 1 when the kept threshold lies below vref, else 0;
- at c - 1 it reads 1;
- at c + 1 it reads 0.

The threshold rises with the code, so the two neighbours place the
crossing next to c in calibration as in the search. `cal_disagreeing_seeds`
counts the seeds with any code that disagrees (`trim::cal_disagreements`),
and the table lists the three decisions.

## Figures

| figure | how |
|---|---|
| residual_max_mv | worst absolute threshold at the code the search kept |
| offset_before_max_mv | worst absolute threshold at code 32 |
| offset_before_mean_mv, offset_before_sigma_mv | mean and standard deviation of the code-32 thresholds |
| nominal_offset_mv, nominal_code63_mv | nominal slicer at codes 32 and 63 |
| nominal_code0_mv | nominal slicer at code 0, or the lowest pad level when `nominal_code0_at_ground` is 1 |
| trim_range_sigma | half of threshold(63) minus threshold(0) on the nominal slicer, over that sigma |
| trim_high_sigma | threshold(63) minus threshold(32) on the nominal slicer, over that sigma |
| flagged_seeds | searches that ended at 0 or 63 |
| cal_disagreeing_seeds | seeds whose calibration check disagrees |
| step_retries | sessions run again at 1 ps |
| cycles_per_seed, cpu_s_per_seed | over the seeds; the CPU includes the nominal slicer |
| nominal_cpu_s | CPU of the nominal slicer's process |

`slicer_offsets.csv` in the run folder holds every seed's code, offsets,
trial codes, counts, calibration decisions, cycles and CPU seconds, and
`make slicer-plot` draws `doc/slicer_offsets.png` from the typical run.

## Results

Each corner was run once with all 32 seeds by `signoff sim
signoff/lane.toml slicer`, one corner at a time, with two ngspice processes
on a machine shared with other benches. The earlier form (1 kohm with
100 fF on vref, the slicer alone on sin) was run the same way just before,
at tt with two processes and at ss and ff with one. All figures are
schematic.

| figure | tt earlier | tt | ss earlier | ss | ff earlier | ff |
|---|---|---|---|---|---|---|
| residual_max_mv (limit 12) | 3.25 | 4.25 | 3.75 | 4.75 | 2.25 | 3.25 |
| cal_disagreeing_seeds (limit 0) | | 0 | | 0 | | 2 |
| offset_before_max_mv | 31.75 | 28.25 | 33.25 | 28.75 | 32.25 | 27.75 |
| offset_before_mean_mv | 4.609 | -1.031 | 4.422 | -0.859 | 5.281 | -0.734 |
| offset_before_sigma_mv | 12.369 | 12.250 | 12.759 | 12.505 | 12.496 | 12.323 |
| nominal_offset_mv | 4.75 | -1.25 | 4.25 | -1.25 | 5.25 | -0.75 |
| nominal_code63_mv | 94.25 | 86.25 | 94.75 | 86.75 | 99.25 | 90.25 |
| nominal_code0_mv (pad at ground) | -350 | -350 | -332.5 | -332.5 | -367.5 | -367.5 |
| trim_range_sigma (lower bound) | 17.958 | 17.806 | 16.743 | 16.763 | 18.676 | 18.574 |
| trim_high_sigma | 7.236 | 7.143 | 7.093 | 7.037 | 7.523 | 7.385 |
| flagged_seeds | 0 | 0 | 0 | 0 | 0 | 0 |
| step_retries | 0 | 0 | 0 | 0 | 0 | 0 |

The code-32 thresholds moved down by 5.3 to 6.0 mV on average, as the
nominal slicer did, and their sigma by 1 to 2 %. Scratch copies of the
bench with the nominal slicer at tt put the whole shift on E0, D1 and E1
and none of it on the reference capacitor (see the slicer note). Code 63
came down by 8 to 9 mV, so the trim's high side still covers 7.0 sigma at
ss.

At ff seeds 7113 and 7129 read 1 at the kept code with `cal` set, where
their thresholds lie between vref and 0.5 mV above it. Their neighbours
read as they should (see the note on the kept code with cal set at ff).

The worst residual at tt, 4.25 mV, is seed 7104. Its threshold is +1.75 mV
at code 32 and -4.25 mV at code 31, both more than 1.7 sigma of the noise
from vref, so the counts are 0 and 64 and the extra trial ties. The RTL
keeps the lower code on a tie, although code 32 would leave 1.75 mV. The
limit is 12 mV.

## Cost

Trial codes far from vref now cost one decision each rather than a
three-level probe, a threshold costs about one and a half cycles a bit
rather than a staircase, and no run of cycles pays a start-up. At tt the
search and the two thresholds took 31 clock cycles a seed and the
calibration check 6, against about 68 in the earlier form. A cycle costs
about twice as much as before, because four slicers switch on sin and
vref, so the two cost about the same.

The CPU of one corner depends on what else the machine runs, so the two
forms were also run side by side at tt outside signoff, from scratch
copies of the bench with the corner's header, one ngspice process each.

| run | form | wall (min) | CPU of the run (s) | CPU a seed (s) | nominal slicer (s) |
|---|---|---|---|---|---|
| side by side, tt | earlier | 7.1 | 423 | 13.2 | 17.3 |
| side by side, tt | this | 7.3 | 435 | 13.6 | 9.7 |
| signoff sim, tt, two processes | earlier | 4.2 | 386 | 12.0 | 13.8 |
| signoff sim, tt, two processes | this | 3.9 | 422 | 13.2 | 13.4 |
| signoff sim, ss | earlier, one process | 5.8 | 349 | 10.9 | 13.5 |
| signoff sim, ss | this, two processes | 3.7 | 398 | 12.5 | 8.4 |
| signoff sim, ff | earlier, one process | 6.4 | 383 | 11.9 | 17.2 |
| signoff sim, ff | this, two processes | 4.3 | 468 | 14.7 | 10.2 |

Side by side the bench costs 3 % more CPU than before. The same form at tt
took 372 to 435 CPU s in three runs, so the spread between runs is larger
than the difference. A seed takes 8 to 21 CPU s, 13 on average, against
the 10 that the cost issue asks for. Two exact reductions are in: the
merged flop (8 %) and the search's first trial taken from the code-32
threshold. Two cuts were tried and left out, because they moved thresholds
by a grid step: a 4 ps step limit (see the note on the step limit), and
3 fF in place of the three load cells on q, which saved 19 % on four seeds
at tt and moved two of their eight thresholds and the nominal code-63
threshold.

## Limits of the method

- Every threshold is taken after a 0, as on a rising staircase. In
  calibration the previous decision is as often a 1, which the slicer note
  measures as a shift of -0.18 mV at tt and -0.58 mV at ss. The
  calibration check takes its decision after a settling cycle at the same
  input, so it sees that shift.
- The noise is one stated estimate at every corner, and the draws stand for
  it only near the threshold. Nothing here says how the real noise of the
  slicer compares.
- E0, D1 and E1 have no mismatch, and hold code 32 throughout, as in the
  lane during D0's search. The lane's E0 and E1 searches park D0 and D1 at
  the ends, which the bench does not run.
- The step-limit check (2 ps against 5 ps) was made with the earlier form.
  No crossed corner and no doubled wire load has been run.
