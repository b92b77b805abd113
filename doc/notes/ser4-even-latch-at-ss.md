# ser4: even latch closed too early at ss

In the first ser4 the second level had one latch per side. The even latch was open while ck4 was high and closed on the falling edge of ck4, and the odd latch was open while ck4 was low. Each first-level mux output moves on every ck2 edge, and ck2 follows ck4 through the divider's second flop and its buffers, so the even latch had only half a ck4 cycle, less the ck4 to ck2 delay and the mux delay, to see the new bit.

After the divider fix (see `txdiv-slow-clock-outputs.md`) the chain bench (`benches/blocks/serial.tcl`, schematic devices) read no errors at tt and ff but 21 errors in 128 bits at ss. ck2 rose 102 ps after ck8 and 61 ps after ck4, and every wrong bit was a d0 or d2 bit that held the previous even bit.

We changed the second level to the form of ser2. Both sides now latch on the rising edge of ck4, a whole ck4 cycle after the mux output moves, and the odd side has a second latch, open while ck4 is high, so that it holds while ck4 is low. The mux now passes the even bit while ck4 is high and the odd bit while ck4 is low. The setup window is now a ck4 cycle less the ck4 to ck2 delay, and the hold margin is that delay itself, which always follows ck4. The first bit leaves 125 ps later than before.
