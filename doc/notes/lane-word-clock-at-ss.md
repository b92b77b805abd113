# lane: receive word clock slips at ss in the clock sweep

Seen in the whole sign-off run's lane bench at ss (sweep0, codes 0 to 15).
The bench stopped with "a code change at 8427.3 ps falls within 60 ps of a
word clock edge". The word clock, ck2 from deser4, ran at its 500 ps period
up to 7.2 ns, then at 615 to 646 ps, as if clkd0 lost about one edge in
every four or five. That happened from about code 11, where the mixer's
8 GHz swing is smallest.

The interpolator bench passes at ss with 4 fF on each slicer clock, but in
the lane clkd0 and clkd1 also clock the deserialiser: clkd1 drives 24 kit
flip-flops and clkd0 four flops and three latches, and the ss swing at the
summing node is only about 90 mV. The likely cause is that ckbuf no longer
switches on every cycle with that load at ss; this was not yet confirmed by
probing ckbuf inside the lane.

Not fixed yet. The fix is to give ckbuf a stage sized for the deserialiser's
clock load (or to lighten that load with the project's own flops, which
also speeds the lane decks up) and to rerun the lane at ss. The rows that
the ss lane run measures (prbs_errors, prbs_bits, eye_height, eye_width)
stay in signoff/pending until then.
