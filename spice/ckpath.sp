* FORWARDED CLOCK LANES
* CKI and CKQ run side by side on one coupled trace, each with a data lane
* outside it that carries its own data through its own driver and pads.
.subckt cklanes cki ckq aggri aggrq ckri ckrib ckrq ckrqb vdd_drv vdd_aggr vdd_rx vss
xdrvi cki neari vdd_drv vss txdrv
xdrvq ckq nearq vdd_drv vss txdrv
xdrva1 aggri neara1 vdd_aggr vss txdrv
xdrva4 aggrq neara4 vdd_aggr vss txdrv
xpni neari vdd_drv vss pad
xpnq nearq vdd_drv vss pad
xpna1 neara1 vdd_aggr vss pad
xpna4 neara4 vdd_aggr vss pad
xtrace neara1 neari nearq neara4 fara1 fari farq fara4 vss trace4
xpfi fari vdd_rx vss pad
xpfq farq vdd_rx vss pad
xpfa1 fara1 vdd_aggr vss pad
xpfa4 fara4 vdd_aggr vss pad
xrxi fari ckri ckrib vdd_rx vss ckrx
xrxq farq ckrq ckrqb vdd_rx vss ckrx
.ends cklanes

* EQUIVALENT INTERPOLATOR INPUT
* The other lanes' interpolators load their taps only through the charge of
* their clock inputs, measured on the piin cell by benches/blocks/piin.sp:
* 2.75, 3.13 and 3.69 fF a net at ss, tt and ff. The bench sets cpieq to the
* corner's own value. It stands for gate capacitance, so it does not follow
* cscale.
.subckt pieq i ib q qb vss
ci i vss {cpieq}
cib ib vss {cpieq}
cq q vss {cpieq}
cqb qb vss {cpieq}
.ends pieq

.subckt ckpath cki ckq aggri aggrq therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 sign0 sign1 ck2
+ clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckdrv vdd_aggr vdd_ckrx vdd_pi vdd_ckbuf vss
xlanes cki ckq aggri aggrq ckri ckrib ckrq ckrqb vdd_ckdrv vdd_aggr vdd_ckrx vss cklanes

* SIXTEEN-LANE DISTRIBUTION
* Each receiver drives its own ckdist. This lane sits on the farthest taps, and
* the other fifteen lanes' interpolators hang on the rest as equivalent inputs. The
* distribution and those loads are on vdd_ckrx, which the lane bench charges at
* one sixteenth.
xdi ckri ckrib i0 i0b i1 i1b i2 i2b i3 i3b i4 i4b i5 i5b i6 i6b i7 i7b i8 i8b
+ i9 i9b i10 i10b i11 i11b i12 i12b i13 i13b i14 i14b i ib vdd_ckrx vss ckdist
xdq ckrq ckrqb q0 q0b q1 q1b q2 q2b q3 q3b q4 q4b q5 q5b q6 q6b q7 q7b q8 q8b
+ q9 q9b q10 q10b q11 q11b q12 q12b q13 q13b q14 q14b q qb vdd_ckrx vss ckdist
xin0 i0 i0b q0 q0b vss pieq
xin1 i1 i1b q1 q1b vss pieq
xin2 i2 i2b q2 q2b vss pieq
xin3 i3 i3b q3 q3b vss pieq
xin4 i4 i4b q4 q4b vss pieq
xin5 i5 i5b q5 q5b vss pieq
xin6 i6 i6b q6 q6b vss pieq
xin7 i7 i7b q7 q7b vss pieq
xin8 i8 i8b q8 q8b vss pieq
xin9 i9 i9b q9 q9b vss pieq
xin10 i10 i10b q10 q10b vss pieq
xin11 i11 i11b q11 q11b vss pieq
xin12 i12 i12b q12 q12b vss pieq
xin13 i13 i13b q13 q13b vss pieq
xin14 i14 i14b q14 q14b vss pieq

xbias vbn vdd_pi vss pibias
xpi i ib q qb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 sign0 sign1 ck2
+ vbn ckd ckdb cke ckeb vdd_pi vss pi
xbuf ckd ckdb cke ckeb clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckbuf vss ckbuf
.ends ckpath
