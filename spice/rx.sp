* RECEIVE PATH
* Trims sit at code 32, the nominal centre, until the logic's search is built.
.subckt rx pad vref cal clkd0 clke0 clkd1 clke1 rst
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 vdd_rx vss
xpad pad vdd_rx vss pad
xfe pad vref cal sin vdd_rx vss rxfe

xsd0 sin vref clkd0 vdd_rx vss vss vss vss vss d0 d0b vdd_rx vss slicer
xse0 sin vref clke0 vdd_rx vss vss vss vss vss e0 e0b vdd_rx vss slicer
xsd1 sin vref clkd1 vdd_rx vss vss vss vss vss d1 d1b vdd_rx vss slicer
xse1 sin vref clke1 vdd_rx vss vss vss vss vss e1 e1b vdd_rx vss slicer

xpd0 d0 e0 d1 clke0 late0 early0 vdd_rx vss sepd
xpd1 d1 e1 d0 clke1 late1 early1 vdd_rx vss sepd

xdes d0 late0 early0 d1 late1 early1 clkd0 clkd1 rst
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 vdd_rx vss deser4
.ends rx
