# Slicer mismatch bench: operating points that fail with mismatch

With the first 8 GHz form of the bench, where every trial transient started
from an operating point, the 32-seed run at tt stopped at seed 7102, code 32,
with "Transient op failed, timestep too small" after dynamic gmin, true gmin
and source stepping had all failed, at 2 ps and again at 1 ps. The same deck
with the nominal slicer, and the first two seeds, had converged at every
code.

- Cause: we take it to be the series nodes of the trim NOR gates, which sit
  between two off devices at many codes while the models carry no junction
  leakage, so the Newton start decides whether the operating point
  converges. This is the cause found for the crossed-corner failure of the
  slicer block bench, and it was not isolated further here. Small changes
  moved the failure around rather than removing it. A nodeset on q
  and qb let seed 7102 converge, and the next run stopped at seed 7104,
  code 24. `.options rshunt=1e12` let both converge, and the next run
  stopped at seed 7101, code 24, which had converged before.
- Fix: every trial transient now starts with `uic`, as the lane decks do,
  with vref, the pad and sin set to vdd/2 by `.ic`. The first rising clock
  edge comes 75 ps later, and the settle cycle before the first measured
  level takes up the rest of the power-up.
- Check: on seeds 7100 and 7101 and the nominal slicer at tt, the `uic` form
  gave the same thresholds (nominal 4.75 mV at code 32 and 94.25 mV at code
  63, seeds -1.75 and 1.25 mV) and the same counts as the operating-point
  form with one and with three settle cycles. The 32-seed runs at tt, ss and
  ff then ran with no failed transient.

The bench now runs one transient for each slicer's whole search, which
starts with `uic` in the same way (see the note on the mismatch bench).
