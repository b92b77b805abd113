* 1:4 DESERIALISER, DATA AND VOTES OF BOTH HALF-RATE PATHS
* Every stream is shifted on ckdb and loaded into the output register on
* ck2. ck2 rises a flop and driver delay after ckd, so it comes well after
* one ckdb shift and ahead of the next.
.subckt deser4 d0 l0 e0 d1 l1 e1 ckd ckdb rst
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 ck2 vdd vss

* RESET RETIMED ON CKD
xreset1 rst ckd reset1 reset1_n vdd vss dff
xreset2 reset1 ckd reset_sync reset_sync_n vdd vss dff

* DIVIDE BY FOUR
* Johnson pair. The retimed reset clears the first flop, and the second
* follows a cycle later, so the count leaves reset from a fixed state.
xcount_next count_b reset_sync count_a_next vdd vss nor2
xcount_a count_a_next ckd count_a count_a_n vdd vss dff
xcount_b count_a ckd count_b count_b_n vdd vss dff
xck2 count_b_n ck2 vdd vss ck2drv

* PATH 0 CAPTURE
* Latches open while ckdb is high close on the ckd rising edge after the
* slicer launched d0, and three quarters of a cycle after sepd0 launched its
* votes on clke0. Flops on ckd left the ckdb shift half a cycle less their
* clock-to-q, which failed at ss with doubled wire loads. A latch reopens on
* the ckdb edge that shifts it, so that hold rests on its clock-to-q.
xd0_capture d0 ckdb d0_caught vdd vss dlat
xl0_capture l0 ckdb l0_caught vdd vss dlat
xe0_capture e0 ckdb e0_caught vdd vss dlat

* SHIFT ON CKDB
* d1 and the path 1 votes enter directly, the votes three quarters of a
* cycle after sepd1 launched them on clke1.
xd0_shift0 d0_caught ckdb d0_shift0 d0_shift0_n vdd vss dff
xd0_shift1 d0_shift0 ckdb d0_shift1 d0_shift1_n vdd vss dff
xd0_shift2 d0_shift1 ckdb d0_shift2 d0_shift2_n vdd vss dff
xd0_shift3 d0_shift2 ckdb d0_shift3 d0_shift3_n vdd vss dff
xd1_shift0 d1 ckdb d1_shift0 d1_shift0_n vdd vss dff
xd1_shift1 d1_shift0 ckdb d1_shift1 d1_shift1_n vdd vss dff
xd1_shift2 d1_shift1 ckdb d1_shift2 d1_shift2_n vdd vss dff
xd1_shift3 d1_shift2 ckdb d1_shift3 d1_shift3_n vdd vss dff
xl0_shift0 l0_caught ckdb l0_shift0 l0_shift0_n vdd vss dff
xl0_shift1 l0_shift0 ckdb l0_shift1 l0_shift1_n vdd vss dff
xl0_shift2 l0_shift1 ckdb l0_shift2 l0_shift2_n vdd vss dff
xl0_shift3 l0_shift2 ckdb l0_shift3 l0_shift3_n vdd vss dff
xe0_shift0 e0_caught ckdb e0_shift0 e0_shift0_n vdd vss dff
xe0_shift1 e0_shift0 ckdb e0_shift1 e0_shift1_n vdd vss dff
xe0_shift2 e0_shift1 ckdb e0_shift2 e0_shift2_n vdd vss dff
xe0_shift3 e0_shift2 ckdb e0_shift3 e0_shift3_n vdd vss dff
xl1_shift0 l1 ckdb l1_shift0 l1_shift0_n vdd vss dff
xl1_shift1 l1_shift0 ckdb l1_shift1 l1_shift1_n vdd vss dff
xl1_shift2 l1_shift1 ckdb l1_shift2 l1_shift2_n vdd vss dff
xl1_shift3 l1_shift2 ckdb l1_shift3 l1_shift3_n vdd vss dff
xe1_shift0 e1 ckdb e1_shift0 e1_shift0_n vdd vss dff
xe1_shift1 e1_shift0 ckdb e1_shift1 e1_shift1_n vdd vss dff
xe1_shift2 e1_shift1 ckdb e1_shift2 e1_shift2_n vdd vss dff
xe1_shift3 e1_shift2 ckdb e1_shift3 e1_shift3_n vdd vss dff

* OUTPUT REGISTER ON CK2
* Oldest bit first, so out0 takes the last tap of the d0 shift.
xout0 d0_shift3 ck2 out0 out0_n vdd vss dff
xout1 d0_shift2 ck2 out1 out1_n vdd vss dff
xout2 d0_shift1 ck2 out2 out2_n vdd vss dff
xout3 d0_shift0 ck2 out3 out3_n vdd vss dff
xout4 d1_shift3 ck2 out4 out4_n vdd vss dff
xout5 d1_shift2 ck2 out5 out5_n vdd vss dff
xout6 d1_shift1 ck2 out6 out6_n vdd vss dff
xout7 d1_shift0 ck2 out7 out7_n vdd vss dff
xout8 l0_shift3 ck2 out8 out8_n vdd vss dff
xout9 l0_shift2 ck2 out9 out9_n vdd vss dff
xout10 l0_shift1 ck2 out10 out10_n vdd vss dff
xout11 l0_shift0 ck2 out11 out11_n vdd vss dff
xout12 e0_shift3 ck2 out12 out12_n vdd vss dff
xout13 e0_shift2 ck2 out13 out13_n vdd vss dff
xout14 e0_shift1 ck2 out14 out14_n vdd vss dff
xout15 e0_shift0 ck2 out15 out15_n vdd vss dff
xout16 l1_shift3 ck2 out16 out16_n vdd vss dff
xout17 l1_shift2 ck2 out17 out17_n vdd vss dff
xout18 l1_shift1 ck2 out18 out18_n vdd vss dff
xout19 l1_shift0 ck2 out19 out19_n vdd vss dff
xout20 e1_shift3 ck2 out20 out20_n vdd vss dff
xout21 e1_shift2 ck2 out21 out21_n vdd vss dff
xout22 e1_shift1 ck2 out22 out22_n vdd vss dff
xout23 e1_shift0 ck2 out23 out23_n vdd vss dff
.ends deser4
