* TRANSMIT PATH

* SERIALISER
* The input register takes the logic's word on ck2's rising edge, the edge
* farthest from the logic's own launch, and ser4's first-level latches take
* its outputs half a period and a whole period later. The wb lines carry
* the true bits, so the register drives ser4 from q.
.subckt txser ck8 ck8b rst wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 ser ck2tx vdd_ser vss
xr0 wb0 ck2 a0 qn0 vdd_ser vss dff
xr1 wb1 ck2 b0 qn1 vdd_ser vss dff
xr2 wb2 ck2 a1 qn2 vdd_ser vss dff
xr3 wb3 ck2 b1 qn3 vdd_ser vss dff
xr4 wb4 ck2 a2 qn4 vdd_ser vss dff
xr5 wb5 ck2 b2 qn5 vdd_ser vss dff
xr6 wb6 ck2 a3 qn6 vdd_ser vss dff
xr7 wb7 ck2 b3 qn7 vdd_ser vss dff

xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b vdd_ser vss txdiv
xsa a0 a1 a2 a3 ck2 ck2b ck4 ck4b sa vdd_ser vss ser4
xsb b0 b1 b2 b3 ck2 ck2b ck4 ck4b sb vdd_ser vss ser4
xs2 sa sb ck8 ck8b ser vdd_ser vss ser2

* CLOCK PORT
* ck2tx is the logic's clk_tx pin at the far end of its wire. Nothing is
* drawn, so the wire is estimated as 100 um of minimum-width M6 (11.86 ohm
* and 0.176 fF per um, as in ckdist) in one pi section, scaled like ckdist's
* segments, and the pin as the input of the root buffer of the logic's
* clk_tx tree (2.3 fF, the kit's BUFx12f).
xport ck2 ck2near vdd_ser vss ck2port
cportnear ck2near vss {8.8f*cscale*cwire/0.15f}
rport ck2near ck2tx {1186*rscale*cwire/0.15f}
cportfar ck2tx vss {8.8f*cscale*cwire/0.15f}
cportpin ck2tx vss {2.3f*cscale}
.ends txser

* The level keeps vdd_logic in its ports so that the lane's instance stands,
* although nothing in it is on that supply now.
.subckt tx ck8 ck8b rst wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 pad ck2tx vdd_logic vdd_ser vdd_drv vss
xser ck8 ck8b rst wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 ser ck2tx vdd_ser vss txser
xdrv ser pad vdd_drv vss txdrv
xpad pad vdd_drv vss pad
.ends tx
