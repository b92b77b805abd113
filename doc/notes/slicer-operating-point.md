# Slicer bench: operating point failed at ff

At ff, with the trim at code 63 and sin starting 0.3 V below vref (0.07 V), one threshold deck of benches/blocks/slicer.tcl stopped in the operating point ("Transient op failed, timestep too small") after every stepping method had failed. The circuit has no floating node at that code, and any small change to the deck (a different source resistance on ck, no decoupling on vref, one supply for all devices, or sin starting at vref) made the same operating point converge at once, so we take it as a marginal Newton start rather than a fault in the cell.

- Workaround: every level sequence in the bench now starts at vref and moves to its first level 5 ps into the run, which is within the cycle that is thrown away.
- A deck that holds slicers at an end code with sin near a rail at time zero (the lane, for example) may meet the same failure. Starting the pad near mid-rail, or giving sin a nodeset, avoids it.
