* TRANSMIT PATH
* The launch flops stand in for the logic's 2 GHz output register. They
* drive the serialiser from qn, so the bench feeds them the complement of
* each bit.
.subckt tx ck8 ck8b rst wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 pad ck2 vdd_logic vdd_ser vdd_drv vss
xl0 wb0 ck2 launch0 a0 vdd_logic vss dff
xl1 wb1 ck2 launch1 b0 vdd_logic vss dff
xl2 wb2 ck2 launch2 a1 vdd_logic vss dff
xl3 wb3 ck2 launch3 b1 vdd_logic vss dff
xl4 wb4 ck2 launch4 a2 vdd_logic vss dff
xl5 wb5 ck2 launch5 b2 vdd_logic vss dff
xl6 wb6 ck2 launch6 a3 vdd_logic vss dff
xl7 wb7 ck2 launch7 b3 vdd_logic vss dff

xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b vdd_ser vss txdiv
xsa a0 a1 a2 a3 ck2 ck2b ck4 ck4b sa vdd_ser vss ser4
xsb b0 b1 b2 b3 ck2 ck2b ck4 ck4b sb vdd_ser vss ser4
xs2 sa sb ck8 ck8b ser vdd_ser vss ser2

xdrv ser pad vdd_drv vss txdrv
xpad pad vdd_drv vss pad
.ends tx
