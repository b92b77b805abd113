* TRANSMIT PATH
* The launch flops stand in for the logic's 2 GHz output register. The kit
* flop gives QN, so the bench feeds them the complement of each bit.
.subckt tx ck8 ck8b rst wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 pad ck2 vdd_logic vdd_ser vdd_drv vss
xl0 vss vdd_logic ck2 wb0 a0 DFFHQNx1_ASAP7_75t_R
xl1 vss vdd_logic ck2 wb1 b0 DFFHQNx1_ASAP7_75t_R
xl2 vss vdd_logic ck2 wb2 a1 DFFHQNx1_ASAP7_75t_R
xl3 vss vdd_logic ck2 wb3 b1 DFFHQNx1_ASAP7_75t_R
xl4 vss vdd_logic ck2 wb4 a2 DFFHQNx1_ASAP7_75t_R
xl5 vss vdd_logic ck2 wb5 b2 DFFHQNx1_ASAP7_75t_R
xl6 vss vdd_logic ck2 wb6 a3 DFFHQNx1_ASAP7_75t_R
xl7 vss vdd_logic ck2 wb7 b3 DFFHQNx1_ASAP7_75t_R

xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b vdd_ser vss txdiv
xsa a0 a1 a2 a3 ck2 ck2b ck4 ck4b sa vdd_ser vss ser4
xsb b0 b1 b2 b3 ck2 ck2b ck4 ck4b sb vdd_ser vss ser4
xs2 sa sb ck8 ck8b ser vdd_ser vss ser2

xdrv ser pad vdd_drv vss txdrv
xpad pad vdd_drv vss pad
.ends tx
