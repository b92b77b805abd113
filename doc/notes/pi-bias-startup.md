# pibias: slow start-up stopped the clocks at ss

At ss the interp bench failed in its first 1.6 ns: ck2 never toggled. The 200 fF decoupling capacitor on vbn, charged through the 4.7 kohm reference resistor, has a time constant of about 1.2 ns at ss (both parts are 15 % high), so the tail current and the mixer swing were still growing after 1.3 ns. With a differential swing of 50 to 90 mV, ckbuf did not switch, so clkd0 and the divider behind it stayed still.

We cut the capacitor to 50 fF, which still holds vbn against the tail gates, and vbn then settles within about 0.5 ns at ss (scratch run of the same deck to 3 ns). We also lowered the reference resistor to 4 kohm, because the fully switched swing at ss was only 0.30 V with 4.7 kohm.
