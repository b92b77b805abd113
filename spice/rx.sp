* RECEIVE PATH
* Each slicer takes its six trim lines from the logic's trim search. The
* phase detectors and the deserialiser run on their own copies of the
* slicer clocks, so their load stays off the slicer clocks.
.subckt rx pad vref cal clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 rst
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 vdd_rx vss
xpad pad vdd_rx vss pad
xfe pad vref cal sin vdd_rx vss rxfe

xsd0 sin vref clkd0 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 d0 d0b vdd_rx vss slicer
xse0 sin vref clke0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 e0 e0b vdd_rx vss slicer
xsd1 sin vref clkd1 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 d1 d1b vdd_rx vss slicer
xse1 sin vref clke1 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 e1 e1b vdd_rx vss slicer

xpd0 d0 e0 d1 dclke0 late0 early0 vdd_rx vss sepd
xpd1 d1 e1 d0 dclke1 late1 early1 vdd_rx vss sepd

xdes d0 late0 early0 d1 late1 early1 dclkd0 dclkd1 rst
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 vdd_rx vss deser4
.ends rx
