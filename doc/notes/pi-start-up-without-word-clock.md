# pi: no slicer clock at start-up in the lane

Seen in the lane bench's data-path deck at tt: the receive word clock never
started. The interpolator retimes its code on ck2, and ck2 comes from the
receive divider, which divides the slicer clock that the interpolator itself
makes. Until ck2 runs, the slaves of the dynamic retiming flops float. In a
ckpath-only deck with ck2 held low, sign0_held drifted to 0.31 V, so the sign
pass gates fed both I and Ib to the mixer, the differential swing at ckd fell
to about 70 mV and, with the slicers and the deserialiser clock pins on its
outputs, ckbuf stopped toggling. The loop never left that state.

We added a clocked keeper to each of the 18 retiming slaves (one-fin clocked
inverter from the complement line back, on while ck2 is low), which makes the
slave static. The held code is then a valid code at power-up, the mixers make a
clock, the divider starts and the first ck2 edge loads the code from the logic.
With the keepers the same ckpath deck held sign0_held at 0 V and clkd0 toggled
rail to rail.
