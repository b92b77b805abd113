# lane: vref still settling during the compared bits

The lane decks hold vref behind 1 kohm on 1 pF, a time constant of 1 ns, and every deck starts with `uic`, so vref began at 0 V. The data-path deck read 0.324 V at 2.6 ns instead of 0.35 V at tt. In the first lane's whole-lane run the compared bits lay between about 2.6 and 11 ns, so vref was still rising during the first half of them. The eye was taken against vref at the first compared word clock edge, and the slicers compared against the same moving reference.

We now give vref an initial condition at vdd/2 in every lane deck (`.ic` with `uic`), so it sits at its level from the start. The slicer threshold decks do the same for their own vref nodes. Eye and error figures from before this change were taken with vref about 25 mV low at the start of the compared bits, and within 1 mV of its level only after about 6 ns.
