# txdiv: slow clock outputs broke the even path of ser4

The first divider had one-fin slave stages driving the output inverters, with nfin=2 on ck4 and nfin=3 on ck2. The slave node then carried about nine fins of gate, ck4 rose 40 ps after ck8 at tt and ck2 took about 100 ps to rise under its load of eight launch flops and eight kit latches. The chain bench (`benches/blocks/serial.tcl`, tt, schematic devices) read 13 errors in 128 bits, all on the bits that pass through the even latch of the ser4 second level (d0 and d2 of both streams). Each wrong bit held the previous even bit.

That latch closes on the falling edge of ck4, so the first-level mux output, which moves on every ck2 edge, must settle within half a ck4 cycle of the ck4 rising edge. The late ck2 edge plus the mux delay took most of that half cycle.

We fixed it in the divider: the slave pass stages went to two fins, the NAND gates that feed the buffers to two fins up and three down, the ck4 buffers to three fins and the ck2 buffers to six. The same bench then read no errors, with the ck2 launch edge 75 ps after ck8 instead of about 104 ps.
