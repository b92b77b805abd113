* SINGLE-EDGE PHASE DETECTOR, ONE HALF-RATE PATH
* late = not dn and en and dn1, early = dn and en and not dn1, each from a
* NAND3 whose output a flop on the next ck rising edge turns back to true.
* The votes therefore change only just after a ck rising edge, so the
* deserialiser can sample them a fixed distance from that edge.
.subckt sepd dn en dn1 ck late early vdd vss

* RETIME TO ONE EDGE
* dn is held from the ck falling edge, because it changes again before the
* next rising edge. en is launched by the same slicer edge that samples it,
* so its hold rests on the slicer's clock-to-q.
xhold dn ck dn_held vdd vss dlat
xdn dn_held ck dn_q dn_qn vdd vss dff
xen en ck en_q en_qn vdd vss dff
xdn1 dn1 ck dn1_q dn1_qn vdd vss dff

* VOTES
xlate dn_qn en_q dn1_q late_n vdd vss nand3
xearly dn_q en_q dn1_qn early_n vdd vss nand3

* VOTE RETIMING
xlate_out late_n ck late_unused late vdd vss dff
xearly_out early_n ck early_unused early vdd vss dff
.ends sepd
