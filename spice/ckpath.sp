* FORWARDED CLOCK PATH
* Each forwarded clock crosses its own trace between two quiet neighbours,
* which are held low by their own drivers. One receiver serves sixteen lanes,
* so its outputs also carry 160 fF for fifteen more interpolator inputs and
* the wire across the link.
.subckt ckline in out outb vdd_drv vdd_rx vss
xdrv in near vdd_drv vss txdrv
xquiet1 vss near1 vdd_drv vss txdrv
xquiet3 vss near3 vdd_drv vss txdrv
xpn near vdd_drv vss pad
xpn1 near1 vdd_drv vss pad
xpn3 near3 vdd_drv vss pad
xtrace near1 near near3 far1 far far3 vss trace3
xpf far vdd_rx vss pad
xpf1 far1 vdd_rx vss pad
xpf3 far3 vdd_rx vss pad
xrx far out outb vdd_rx vss ckrx
cdist out vss {160f*cscale}
cdistb outb vss {160f*cscale}
.ends ckline

.subckt ckpath cki ckq therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 sign0 sign1 ck2
+ clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckdrv vdd_ckrx vdd_pi vdd_ckbuf vss
xli cki i ib vdd_ckdrv vdd_ckrx vss ckline
xlq ckq q qb vdd_ckdrv vdd_ckrx vss ckline

xbias vbn vdd_pi vss pibias
xpi i ib q qb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 sign0 sign1 ck2
+ vbn ckd ckdb cke ckeb vdd_pi vss pi
xbuf ckd ckdb cke ckeb clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckbuf vss ckbuf
.ends ckpath
