v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch a, open while ck8 low} 160 100 0 0 0.3 0.3 {}
T {latch b, open while ck8 low} 160 400 0 0 0.3 0.3 {}
T {latch b, open while ck8 high} 160 700 0 0 0.3 0.3 {}
T {mux, a while ck8 high, b while ck8 low} 160 1000 0 0 0.3 0.3 {}
T {wire loads} 160 1300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 250 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 300 0 0 {name=p3 lab=ck8}
C {devices/ipin.sym} -200 350 0 0 {name=p4 lab=ck8b}
C {devices/opin.sym} -100 400 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -200 450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 500 0 0 {name=p7 lab=vss}
C {devices/pmos4.sym} 200 200 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 200 0 0 {name=l1g lab=a}
C {devices/lab_pin.sym} 220 230 0 0 {name=l1d lab=a_up}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1s lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l1b lab=vdd}
C {devices/pmos4.sym} 500 200 0 0 {name=N2 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 420 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2g lab=ck8}
C {devices/lab_pin.sym} 520 230 0 0 {name=l2d lab=a_store}
C {devices/lab_pin.sym} 520 170 0 0 {name=l2s lab=a_up}
C {devices/lab_pin.sym} 520 200 0 0 {name=l2b lab=vdd}
C {devices/nmos4.sym} 800 200 0 0 {name=N3 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 720 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 200 0 0 {name=l3g lab=ck8b}
C {devices/lab_pin.sym} 820 170 0 0 {name=l3d lab=a_store}
C {devices/lab_pin.sym} 820 230 0 0 {name=l3s lab=a_down}
C {devices/lab_pin.sym} 820 200 0 0 {name=l3b lab=vss}
C {devices/nmos4.sym} 1100 200 0 0 {name=N4 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 1020 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l4g lab=a}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l4d lab=a_down}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l4s lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l4b lab=vss}
C {devices/pmos4.sym} 1400 200 0 0 {name=N5 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1320 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l5g lab=a_store}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l5d lab=a_held}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l5s lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l5b lab=vdd}
C {devices/nmos4.sym} 1700 200 0 0 {name=N6 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1620 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l6g lab=a_store}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l6d lab=a_held}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l6s lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l6b lab=vss}
C {devices/pmos4.sym} 2000 200 0 0 {name=N7 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1920 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l7g lab=a_held}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l7d lab=a_keep_up}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l7s lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l7b lab=vdd}
C {devices/pmos4.sym} 2300 200 0 0 {name=N8 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2220 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l8g lab=ck8b}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l8d lab=a_store}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l8s lab=a_keep_up}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l8b lab=vdd}
C {devices/nmos4.sym} 2600 200 0 0 {name=N9 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l9g lab=ck8}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l9d lab=a_store}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l9s lab=a_keep_down}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l9b lab=vss}
C {devices/nmos4.sym} 2900 200 0 0 {name=N10 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l10g lab=a_held}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l10d lab=a_keep_down}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l10s lab=vss}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l10b lab=vss}
C {devices/pmos4.sym} 200 500 0 0 {name=N11 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 120 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 500 0 0 {name=l11g lab=b}
C {devices/lab_pin.sym} 220 530 0 0 {name=l11d lab=b_up}
C {devices/lab_pin.sym} 220 470 0 0 {name=l11s lab=vdd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l11b lab=vdd}
C {devices/pmos4.sym} 500 500 0 0 {name=N12 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 420 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 500 0 0 {name=l12g lab=ck8}
C {devices/lab_pin.sym} 520 530 0 0 {name=l12d lab=b_store}
C {devices/lab_pin.sym} 520 470 0 0 {name=l12s lab=b_up}
C {devices/lab_pin.sym} 520 500 0 0 {name=l12b lab=vdd}
C {devices/nmos4.sym} 800 500 0 0 {name=N13 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 720 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 500 0 0 {name=l13g lab=ck8b}
C {devices/lab_pin.sym} 820 470 0 0 {name=l13d lab=b_store}
C {devices/lab_pin.sym} 820 530 0 0 {name=l13s lab=b_down}
C {devices/lab_pin.sym} 820 500 0 0 {name=l13b lab=vss}
C {devices/nmos4.sym} 1100 500 0 0 {name=N14 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 1020 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l14g lab=b}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l14d lab=b_down}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l14s lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l14b lab=vss}
C {devices/pmos4.sym} 1400 500 0 0 {name=N15 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives the next latch and the keeper} 1320 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l15g lab=b_store}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l15d lab=b_mid}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l15s lab=vdd}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l15b lab=vdd}
C {devices/nmos4.sym} 1700 500 0 0 {name=N16 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives the next latch and the keeper} 1620 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l16g lab=b_store}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l16d lab=b_mid}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l16s lab=vss}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l16b lab=vss}
C {devices/pmos4.sym} 2000 500 0 0 {name=N17 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1920 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l17g lab=b_mid}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l17d lab=b_keep_up}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l17s lab=vdd}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l17b lab=vdd}
C {devices/pmos4.sym} 2300 500 0 0 {name=N18 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2220 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l18g lab=ck8b}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l18d lab=b_store}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l18s lab=b_keep_up}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l18b lab=vdd}
C {devices/nmos4.sym} 2600 500 0 0 {name=N19 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l19g lab=ck8}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l19d lab=b_store}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l19s lab=b_keep_down}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l19b lab=vss}
C {devices/nmos4.sym} 2900 500 0 0 {name=N20 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l20g lab=b_mid}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l20d lab=b_keep_down}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l20s lab=vss}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l20b lab=vss}
C {devices/pmos4.sym} 200 800 0 0 {name=N21 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 120 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21g lab=b_mid}
C {devices/lab_pin.sym} 220 830 0 0 {name=l21d lab=late_up}
C {devices/lab_pin.sym} 220 770 0 0 {name=l21s lab=vdd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l21b lab=vdd}
C {devices/pmos4.sym} 500 800 0 0 {name=N22 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 420 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 800 0 0 {name=l22g lab=ck8b}
C {devices/lab_pin.sym} 520 830 0 0 {name=l22d lab=late_store}
C {devices/lab_pin.sym} 520 770 0 0 {name=l22s lab=late_up}
C {devices/lab_pin.sym} 520 800 0 0 {name=l22b lab=vdd}
C {devices/nmos4.sym} 800 800 0 0 {name=N23 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 720 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 800 0 0 {name=l23g lab=ck8}
C {devices/lab_pin.sym} 820 770 0 0 {name=l23d lab=late_store}
C {devices/lab_pin.sym} 820 830 0 0 {name=l23s lab=late_down}
C {devices/lab_pin.sym} 820 800 0 0 {name=l23b lab=vss}
C {devices/nmos4.sym} 1100 800 0 0 {name=N24 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 1020 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l24g lab=b_mid}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l24d lab=late_down}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l24s lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l24b lab=vss}
C {devices/pmos4.sym} 1400 800 0 0 {name=N25 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1320 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l25g lab=late_store}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l25d lab=b_held}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l25s lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l25b lab=vdd}
C {devices/nmos4.sym} 1700 800 0 0 {name=N26 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1620 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l26g lab=late_store}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l26d lab=b_held}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l26s lab=vss}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l26b lab=vss}
C {devices/pmos4.sym} 2000 800 0 0 {name=N27 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1920 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l27g lab=b_held}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l27d lab=late_keep_up}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l27s lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l27b lab=vdd}
C {devices/pmos4.sym} 2300 800 0 0 {name=N28 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2220 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l28g lab=ck8}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l28d lab=late_store}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l28s lab=late_keep_up}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l28b lab=vdd}
C {devices/nmos4.sym} 2600 800 0 0 {name=N29 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l29g lab=ck8b}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l29d lab=late_store}
C {devices/lab_pin.sym} 2620 830 0 0 {name=l29s lab=late_keep_down}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l29b lab=vss}
C {devices/nmos4.sym} 2900 800 0 0 {name=N30 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l30g lab=b_held}
C {devices/lab_pin.sym} 2920 770 0 0 {name=l30d lab=late_keep_down}
C {devices/lab_pin.sym} 2920 830 0 0 {name=l30s lab=vss}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l30b lab=vss}
C {devices/pmos4.sym} 200 1100 0 0 {name=N31 model=pmos_slvt w=0 l=20n m=1 extra="nfin=3"}
T {slvt and 3 fins, so falling q keeps up with rising q at ss} 120 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l31g lab=a_held}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l31d lab=pick_a_up}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l31s lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l31b lab=vdd}
C {devices/pmos4.sym} 500 1100 0 0 {name=N32 model=pmos_slvt w=0 l=20n m=1 extra="nfin=3"}
T {same as N31} 420 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l32g lab=ck8b}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l32d lab=line}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l32s lab=pick_a_up}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l32b lab=vdd}
C {devices/nmos4.sym} 800 1100 0 0 {name=N33 model=nmos_sram w=0 l=20n m=1 extra="nfin=6"}
T {sram vt and 6 fins, so rising q slows with falling q at ss} 720 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l33g lab=ck8}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l33d lab=line}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l33s lab=pick_a_down}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l33b lab=vss}
C {devices/nmos4.sym} 1100 1100 0 0 {name=N34 model=nmos_sram w=0 l=20n m=1 extra="nfin=6"}
T {same as N33} 1020 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l34g lab=a_held}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l34d lab=pick_a_down}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l34s lab=vss}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l34b lab=vss}
C {devices/pmos4.sym} 1400 1100 0 0 {name=N35 model=pmos_slvt w=0 l=20n m=1 extra="nfin=3"}
T {mirror of the a side for equal bit widths} 1320 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l35g lab=b_held}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l35d lab=pick_b_up}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l35s lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l35b lab=vdd}
C {devices/pmos4.sym} 1700 1100 0 0 {name=N36 model=pmos_slvt w=0 l=20n m=1 extra="nfin=3"}
T {mirror of the a side for equal bit widths} 1620 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l36g lab=ck8}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l36d lab=line}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l36s lab=pick_b_up}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l36b lab=vdd}
C {devices/nmos4.sym} 2000 1100 0 0 {name=N37 model=nmos_sram w=0 l=20n m=1 extra="nfin=6"}
T {mirror of the a side for equal bit widths} 1920 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l37g lab=ck8b}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l37d lab=line}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l37s lab=pick_b_down}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l37b lab=vss}
C {devices/nmos4.sym} 2300 1100 0 0 {name=N38 model=nmos_sram w=0 l=20n m=1 extra="nfin=6"}
T {mirror of the a side for equal bit widths} 2220 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l38g lab=b_held}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l38d lab=pick_b_down}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l38s lab=vss}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l38b lab=vss}
C {devices/pmos4.sym} 2600 1100 0 0 {name=N39 model=pmos_sram w=0 l=20n m=1 extra="nfin=16"}
T {sram vt like the nmos stacks, 16 fins balance the q crossings at tt} 2520 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l39g lab=line}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l39d lab=q}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l39s lab=vdd}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l39b lab=vdd}
C {devices/nmos4.sym} 2900 1100 0 0 {name=N40 model=nmos_slvt w=0 l=20n m=1 extra="nfin=6"}
T {slvt like the pmos stacks, 6 fins, q falls within 1 ps of its rise at every corner} 2820 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l40g lab=line}
C {devices/lab_pin.sym} 2920 1070 0 0 {name=l40d lab=q}
C {devices/lab_pin.sym} 2920 1130 0 0 {name=l40s lab=vss}
C {devices/lab_pin.sym} 2920 1100 0 0 {name=l40b lab=vss}
C {devices/capa.sym} 200 1400 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=lc1t lab=a_up}
C {devices/lab_pin.sym} 200 1430 0 0 {name=lc1b lab=vss}
C {devices/capa.sym} 320 1400 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 320 1370 0 0 {name=lc2t lab=a_down}
C {devices/lab_pin.sym} 320 1430 0 0 {name=lc2b lab=vss}
C {devices/capa.sym} 440 1400 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 440 1370 0 0 {name=lc3t lab=a_store}
C {devices/lab_pin.sym} 440 1430 0 0 {name=lc3b lab=vss}
C {devices/capa.sym} 560 1400 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 560 1370 0 0 {name=lc4t lab=a_held}
C {devices/lab_pin.sym} 560 1430 0 0 {name=lc4b lab=vss}
C {devices/capa.sym} 680 1400 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 680 1370 0 0 {name=lc5t lab=a_keep_up}
C {devices/lab_pin.sym} 680 1430 0 0 {name=lc5b lab=vss}
C {devices/capa.sym} 800 1400 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=lc6t lab=a_keep_down}
C {devices/lab_pin.sym} 800 1430 0 0 {name=lc6b lab=vss}
C {devices/capa.sym} 920 1400 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 920 1370 0 0 {name=lc7t lab=b_up}
C {devices/lab_pin.sym} 920 1430 0 0 {name=lc7b lab=vss}
C {devices/capa.sym} 1040 1400 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=lc8t lab=b_down}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=lc8b lab=vss}
C {devices/capa.sym} 1160 1400 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1160 1370 0 0 {name=lc9t lab=b_store}
C {devices/lab_pin.sym} 1160 1430 0 0 {name=lc9b lab=vss}
C {devices/capa.sym} 1280 1400 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1280 1370 0 0 {name=lc10t lab=b_mid}
C {devices/lab_pin.sym} 1280 1430 0 0 {name=lc10b lab=vss}
C {devices/capa.sym} 1400 1400 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=lc11t lab=b_keep_up}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=lc11b lab=vss}
C {devices/capa.sym} 1520 1400 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=lc12t lab=b_keep_down}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=lc12b lab=vss}
C {devices/capa.sym} 1640 1400 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1640 1370 0 0 {name=lc13t lab=late_up}
C {devices/lab_pin.sym} 1640 1430 0 0 {name=lc13b lab=vss}
C {devices/capa.sym} 1760 1400 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1760 1370 0 0 {name=lc14t lab=late_down}
C {devices/lab_pin.sym} 1760 1430 0 0 {name=lc14b lab=vss}
C {devices/capa.sym} 1880 1400 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1880 1370 0 0 {name=lc15t lab=late_store}
C {devices/lab_pin.sym} 1880 1430 0 0 {name=lc15b lab=vss}
C {devices/capa.sym} 2000 1400 0 0 {name=C16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2000 1370 0 0 {name=lc16t lab=b_held}
C {devices/lab_pin.sym} 2000 1430 0 0 {name=lc16b lab=vss}
C {devices/capa.sym} 2120 1400 0 0 {name=C17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=lc17t lab=late_keep_up}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=lc17b lab=vss}
C {devices/capa.sym} 2240 1400 0 0 {name=C18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=lc18t lab=late_keep_down}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=lc18b lab=vss}
C {devices/capa.sym} 2360 1400 0 0 {name=C19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2360 1370 0 0 {name=lc19t lab=pick_a_up}
C {devices/lab_pin.sym} 2360 1430 0 0 {name=lc19b lab=vss}
C {devices/capa.sym} 2480 1400 0 0 {name=C20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2480 1370 0 0 {name=lc20t lab=pick_a_down}
C {devices/lab_pin.sym} 2480 1430 0 0 {name=lc20b lab=vss}
C {devices/capa.sym} 2600 1400 0 0 {name=C21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2600 1370 0 0 {name=lc21t lab=pick_b_up}
C {devices/lab_pin.sym} 2600 1430 0 0 {name=lc21b lab=vss}
C {devices/capa.sym} 2720 1400 0 0 {name=C22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2720 1370 0 0 {name=lc22t lab=pick_b_down}
C {devices/lab_pin.sym} 2720 1430 0 0 {name=lc22b lab=vss}
C {devices/capa.sym} 2840 1400 0 0 {name=C23 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2840 1370 0 0 {name=lc23t lab=line}
C {devices/lab_pin.sym} 2840 1430 0 0 {name=lc23b lab=vss}
C {devices/capa.sym} 2960 1400 0 0 {name=C24 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2960 1370 0 0 {name=lc24t lab=q}
C {devices/lab_pin.sym} 2960 1430 0 0 {name=lc24b lab=vss}
