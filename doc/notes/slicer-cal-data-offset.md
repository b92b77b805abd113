# Slicer: the kept code reads otherwise with cal set at ff

The slicer mismatch bench ends every seed with a calibration check: `cal`
set, the pad toggling PRBS7, and one decision at the kept code and at each
neighbour (see the note on the mismatch bench). In the 32-seed run at ff
(signoff sim of the slicer bench, schematic), seeds 7113 and 7129 read 1 at
the kept code with `cal` set, where the search's threshold there lies
between vref and 0.5 mV above it, so the data-mode decision at vref is 0.
Both read 1 one code below and 0 one code above, as they should. Calibration
and data therefore put the crossing next to the same code, and the two
modes differ by less than the 0.5 mV grid. No seed disagreed at tt or ss.

- Not the pad. With the pad held at vdd/2 through the check instead of
  toggling, the same two seeds disagreed. A third seed, 7127, disagreed
  while the PRBS7 crossings came 20 ps before D0's clock edge, and agreed
  once they moved to the edge slicers' instants, as data crosses in the
  lane. The bench now places them there.
- Not the previous decision. The slicer note puts the shift from a previous
  1 at +0.03 mV at ff, which would make a 1 less likely.
- Cause not isolated. With `cal` set, rxfe ties sin to vref, so the kick of
  the four slicers on sin goes into vref's 1 pF rather than the 50 ohm pad
  source, and the slicer sees a different difference between its inputs at
  the sampling instant than in data.
- Effect. Where the data-mode threshold at the kept code lies within 0.5 mV
  of vref, the lane's calibration can keep the code next to the one the
  search keeps in data. That leaves at most one trim step, 5 to 6 mV next
  to the centre, against the offset limit of 12 mV.

No fix has been made, and the row `slicer_cal_agree` is not met at ff.
