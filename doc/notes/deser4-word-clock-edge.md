# deser4: word clock too slow for the output register

Seen in benches/blocks/rxdig.tcl at tt (9 wrong outputs in 16 words) and ss (57 wrong in 15 words).

The output register takes the ckdb shift register on the rising edge of ck2, which comes from the ckd divider. The shift register changes about 110 ps after a ckd edge at tt, so ck2 must arrive well before that. The first word clock driver (2, 5 and 14 rvt fins) drove about 45 fF of flop clocks and bench load with a 55 ps rising edge at tt, and ck2 crossed mid-rail 94 ps after ckd (122 ps at ss). The output flops, clocked on that slow edge, caught some bits just as they shifted, which showed as isolated wrong bits in every stream.

We rebuilt the driver as three lvt stages of 4, 16 and 64 fins. The bench's slicer stand-ins were also raised from two to four fins, because a two-fin inverter gave the kit flops' data inputs a 30 ps rising edge and so a later clock-to-q than the bench intended.
