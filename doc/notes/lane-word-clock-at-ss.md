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

## Fix

ckbuf was redesigned with a bias of its own, two resistor-loaded CML stages
and self-biased inverters, and the phase detectors and the deserialiser now
take their clocks (dclkd0, dclke0, dclkd1, dclke1) from drivers of their own,
so their load stays off the slicer clocks (see the ckbuf note). The
deserialiser also lost its kit flops, which cut the load on dclkd1. The interp
bench at ss now reads a ckbuf margin of 6.7, and the lane bench at ss
(`signoff sim signoff/lane.toml lane --corner ss`, schematic, chain mode with
the code and trims the RTL found on the model) ran its clock sweep through
all 64 codes and compared 136 bits with no error, eye 439.8 mV by 0.70 UI.
