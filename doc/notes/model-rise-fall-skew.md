# Model: the driver's rise and fall skew was missing

The link model drove its channel from one Thevenin source with the mean of the characterised pull-up and pull-down impedances and the mean edge. A driver whose rising and falling edges reach the slicer at different times therefore looked symmetric to it, and a slip on one side of a driver slice counted only half (see the note on the driver-slice fault).

The transistor data path is not symmetric. The lane bench's data-path deck sends a pattern that holds the complement of each of its runs (1 1 0 1 0 0 1 0), so a symmetric driver would put the rising and falling crossings at vref on the same phase. In the sign-off run of 5270f56 the rising crossings led the falling ones by 3.3 ps at tt, 7.2 ps at ss and 1.8 ps at ff, read afterwards from that run's stored `datapath.txt`. The transistor eye carried that skew, and the model's timing margin did not.

## Fix

- The data-path characterisation prints `tx_skew_ps`, the circular mean of the rising crossings at the slicer input less that of the falling ones (`timing::rise_fall_skew`), and writes it into `characterisation.json`.
- `model.build` passes it on as `tx_skew_ps`. The bathtub loses half of its magnitude at each wall, and the stream moves each rising boundary half of it late and each falling one as much early, on the victim and on both neighbours.
- With the skew in, the sign-off run of commit 3828a55 gives timing margins of 0.579, 0.344 and 0.601 UI at tt, ss and ff (0.604, 0.453 and 0.608 in the run of 5270f56, before the skew and the clock distribution), with skews of -3.6, -8.0 and -2.0 ps.

The single-edge detector has no restoring force inside a band as wide as the skew: between the rising and the falling crossings it votes late on every rising transition and early on every falling one, which balance over PRBS7. The model now shows this too. The Alexander rule has the same band, so both loops stop inside it, and the dither ratio at tt and ss compares two sub-code figures that move with the seed; the stretch row on it misses there (see dither-single-edge-skew.md). With the driver-slice fault (-14.4 ps at ss) the loop stalled in that band from some starts and never locked.

The clean driver's skew itself (8 ps at ss, about 0.13 UI) has not been looked into. The pull-up and pull-down impedances differ by only 0.5 ohm, so the cause is more likely in the pre-driver or the serialiser's output than in the slices.
