* ONE LANE WITH ITS NEIGHBOURS
* Both neighbours carry their own data through their own drivers; their far
* ends see only the bump. The clock lanes have data neighbours of their own
* (aggr_cki, aggr_ckq).
.subckt lane ck8 ck8b rst_tx wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 aggr1 aggr3 cki ckq aggr_cki aggr_ckq
+ vref cal rst_rx therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 sign0 sign1
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 ck2tx
+ vdd_logic vdd_ser vdd_drv vdd_aggr vdd_rx vdd_ckdrv vdd_ckrx vdd_pi vdd_ckbuf vss
xtx ck8 ck8b rst_tx wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 near2 ck2tx vdd_logic vdd_ser vdd_drv vss tx
xa1 aggr1 near1 vdd_aggr vss txdrv
xa3 aggr3 near3 vdd_aggr vss txdrv
xpa1 near1 vdd_aggr vss pad
xpa3 near3 vdd_aggr vss pad
xtrace near1 near2 near3 far1 far2 far3 vss trace3
xpf1 far1 vdd_aggr vss pad
xpf3 far3 vdd_aggr vss pad

xrx far2 vref cal clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 rst_rx
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 vdd_rx vss rx
xck cki ckq aggr_cki aggr_ckq therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 sign0 sign1 ck2
+ clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckdrv vdd_aggr vdd_ckrx vdd_pi vdd_ckbuf vss ckpath
.ends lane
