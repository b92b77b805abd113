v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first level at 4 GHz: d0 and d1 while ck2 low, d2 and d3 while ck2 high} 100 -450 0 0 0.3 0.3 {}
T {even mux, d0 then d2} 160 100 0 0 0.3 0.3 {}
T {odd mux, d1 then d3} 160 400 0 0 0.3 0.3 {}
T {latch even, open while ck4 low} 160 700 0 0 0.3 0.3 {}
T {latch odd, open while ck4 low} 160 1000 0 0 0.3 0.3 {}
T {second level, even while ck4 high, odd while ck4 low} 160 1300 0 0 0.3 0.3 {}
T {wire loads} 160 1600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -300 250 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -300 300 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -300 350 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -300 400 0 0 {name=p5 lab=ck2}
C {devices/ipin.sym} -300 450 0 0 {name=p6 lab=ck2b}
C {devices/ipin.sym} -300 500 0 0 {name=p7 lab=ck4}
C {devices/ipin.sym} -300 550 0 0 {name=p8 lab=ck4b}
C {devices/opin.sym} -200 600 0 0 {name=p9 lab=q}
C {devices/iopin.sym} -300 650 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 700 0 0 {name=p11 lab=vss}
C {kit/DHLx1_ASAP7_75t_R.sym} 200 -300 0 0 {name=x1}
T {kit latch, 2 GHz data} 140 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -360 0 0 {name=lx1s lab=vss}
C {devices/lab_pin.sym} 200 -240 0 0 {name=lx1p lab=vdd}
C {devices/lab_pin.sym} 120 -320 0 0 {name=lx1c lab=ck2}
C {devices/lab_pin.sym} 120 -280 0 0 {name=lx1d lab=d0}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lx1q lab=d0_held}
C {kit/DLLx1_ASAP7_75t_R.sym} 600 -300 0 0 {name=x2}
T {kit latch, 2 GHz data} 540 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -360 0 0 {name=lx2s lab=vss}
C {devices/lab_pin.sym} 600 -240 0 0 {name=lx2p lab=vdd}
C {devices/lab_pin.sym} 520 -320 0 0 {name=lx2c lab=ck2}
C {devices/lab_pin.sym} 520 -280 0 0 {name=lx2d lab=d2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lx2q lab=d2_held}
C {kit/DHLx1_ASAP7_75t_R.sym} 1000 -300 0 0 {name=x3}
T {kit latch, 2 GHz data} 940 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=lx3s lab=vss}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=lx3p lab=vdd}
C {devices/lab_pin.sym} 920 -320 0 0 {name=lx3c lab=ck2}
C {devices/lab_pin.sym} 920 -280 0 0 {name=lx3d lab=d1}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lx3q lab=d1_held}
C {kit/DLLx1_ASAP7_75t_R.sym} 1400 -300 0 0 {name=x4}
T {kit latch, 2 GHz data} 1340 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 -360 0 0 {name=lx4s lab=vss}
C {devices/lab_pin.sym} 1400 -240 0 0 {name=lx4p lab=vdd}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=lx4c lab=ck2}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=lx4d lab=d3}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=lx4q lab=d3_held}
C {devices/pmos4.sym} 200 200 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 200 0 0 {name=l1g lab=d0_held}
C {devices/lab_pin.sym} 220 230 0 0 {name=l1d lab=pick0_up}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1s lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l1b lab=vdd}
C {devices/pmos4.sym} 500 200 0 0 {name=N2 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 420 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2g lab=ck2}
C {devices/lab_pin.sym} 520 230 0 0 {name=l2d lab=even_line}
C {devices/lab_pin.sym} 520 170 0 0 {name=l2s lab=pick0_up}
C {devices/lab_pin.sym} 520 200 0 0 {name=l2b lab=vdd}
C {devices/nmos4.sym} 800 200 0 0 {name=N3 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 720 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 200 0 0 {name=l3g lab=ck2b}
C {devices/lab_pin.sym} 820 170 0 0 {name=l3d lab=even_line}
C {devices/lab_pin.sym} 820 230 0 0 {name=l3s lab=pick0_down}
C {devices/lab_pin.sym} 820 200 0 0 {name=l3b lab=vss}
C {devices/nmos4.sym} 1100 200 0 0 {name=N4 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1020 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l4g lab=d0_held}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l4d lab=pick0_down}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l4s lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l4b lab=vss}
C {devices/pmos4.sym} 1400 200 0 0 {name=N5 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1320 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l5g lab=d2_held}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l5d lab=pick2_up}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l5s lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l5b lab=vdd}
C {devices/pmos4.sym} 1700 200 0 0 {name=N6 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1620 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l6g lab=ck2b}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l6d lab=even_line}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l6s lab=pick2_up}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l6b lab=vdd}
C {devices/nmos4.sym} 2000 200 0 0 {name=N7 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1920 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l7g lab=ck2}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l7d lab=even_line}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l7s lab=pick2_down}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l7b lab=vss}
C {devices/nmos4.sym} 2300 200 0 0 {name=N8 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 2220 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l8g lab=d2_held}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l8d lab=pick2_down}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l8s lab=vss}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l8b lab=vss}
C {devices/pmos4.sym} 2600 200 0 0 {name=N9 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one latch input} 2520 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l9g lab=even_line}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l9d lab=even}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l9s lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l9b lab=vdd}
C {devices/nmos4.sym} 2900 200 0 0 {name=N10 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one latch input} 2820 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l10g lab=even_line}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l10d lab=even}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l10s lab=vss}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l10b lab=vss}
C {devices/pmos4.sym} 200 500 0 0 {name=N11 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 120 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 500 0 0 {name=l11g lab=d1_held}
C {devices/lab_pin.sym} 220 530 0 0 {name=l11d lab=pick1_up}
C {devices/lab_pin.sym} 220 470 0 0 {name=l11s lab=vdd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l11b lab=vdd}
C {devices/pmos4.sym} 500 500 0 0 {name=N12 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 420 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 500 0 0 {name=l12g lab=ck2}
C {devices/lab_pin.sym} 520 530 0 0 {name=l12d lab=odd_line}
C {devices/lab_pin.sym} 520 470 0 0 {name=l12s lab=pick1_up}
C {devices/lab_pin.sym} 520 500 0 0 {name=l12b lab=vdd}
C {devices/nmos4.sym} 800 500 0 0 {name=N13 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 720 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 500 0 0 {name=l13g lab=ck2b}
C {devices/lab_pin.sym} 820 470 0 0 {name=l13d lab=odd_line}
C {devices/lab_pin.sym} 820 530 0 0 {name=l13s lab=pick1_down}
C {devices/lab_pin.sym} 820 500 0 0 {name=l13b lab=vss}
C {devices/nmos4.sym} 1100 500 0 0 {name=N14 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1020 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l14g lab=d1_held}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l14d lab=pick1_down}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l14s lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l14b lab=vss}
C {devices/pmos4.sym} 1400 500 0 0 {name=N15 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1320 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l15g lab=d3_held}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l15d lab=pick3_up}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l15s lab=vdd}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l15b lab=vdd}
C {devices/pmos4.sym} 1700 500 0 0 {name=N16 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1620 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l16g lab=ck2b}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l16d lab=odd_line}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l16s lab=pick3_up}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l16b lab=vdd}
C {devices/nmos4.sym} 2000 500 0 0 {name=N17 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 1920 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l17g lab=ck2}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l17d lab=odd_line}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l17s lab=pick3_down}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l17b lab=vss}
C {devices/nmos4.sym} 2300 500 0 0 {name=N18 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz with a quarter cycle spare} 2220 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l18g lab=d3_held}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l18d lab=pick3_down}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l18s lab=vss}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l18b lab=vss}
C {devices/pmos4.sym} 2600 500 0 0 {name=N19 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one latch input} 2520 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l19g lab=odd_line}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l19d lab=odd}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l19s lab=vdd}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l19b lab=vdd}
C {devices/nmos4.sym} 2900 500 0 0 {name=N20 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one latch input} 2820 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l20g lab=odd_line}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l20d lab=odd}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l20s lab=vss}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l20b lab=vss}
C {devices/pmos4.sym} 200 800 0 0 {name=N21 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, a whole ck4 cycle to settle} 120 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21g lab=even}
C {devices/lab_pin.sym} 220 830 0 0 {name=l21d lab=even_up}
C {devices/lab_pin.sym} 220 770 0 0 {name=l21s lab=vdd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l21b lab=vdd}
C {devices/pmos4.sym} 500 800 0 0 {name=N22 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, a whole ck4 cycle to settle} 420 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 800 0 0 {name=l22g lab=ck4}
C {devices/lab_pin.sym} 520 830 0 0 {name=l22d lab=even_store}
C {devices/lab_pin.sym} 520 770 0 0 {name=l22s lab=even_up}
C {devices/lab_pin.sym} 520 800 0 0 {name=l22b lab=vdd}
C {devices/nmos4.sym} 800 800 0 0 {name=N23 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, a whole ck4 cycle to settle} 720 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 800 0 0 {name=l23g lab=ck4b}
C {devices/lab_pin.sym} 820 770 0 0 {name=l23d lab=even_store}
C {devices/lab_pin.sym} 820 830 0 0 {name=l23s lab=even_down}
C {devices/lab_pin.sym} 820 800 0 0 {name=l23b lab=vss}
C {devices/nmos4.sym} 1100 800 0 0 {name=N24 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, a whole ck4 cycle to settle} 1020 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l24g lab=even}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l24d lab=even_down}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l24s lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l24b lab=vss}
C {devices/pmos4.sym} 1400 800 0 0 {name=N25 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1320 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l25g lab=even_store}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l25d lab=even_held}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l25s lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l25b lab=vdd}
C {devices/nmos4.sym} 1700 800 0 0 {name=N26 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1620 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l26g lab=even_store}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l26d lab=even_held}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l26s lab=vss}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l26b lab=vss}
C {devices/pmos4.sym} 2000 800 0 0 {name=N27 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1920 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l27g lab=even_held}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l27d lab=even_keep_up}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l27s lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l27b lab=vdd}
C {devices/pmos4.sym} 2300 800 0 0 {name=N28 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2220 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l28g lab=ck4b}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l28d lab=even_store}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l28s lab=even_keep_up}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l28b lab=vdd}
C {devices/nmos4.sym} 2600 800 0 0 {name=N29 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l29g lab=ck4}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l29d lab=even_store}
C {devices/lab_pin.sym} 2620 830 0 0 {name=l29s lab=even_keep_down}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l29b lab=vss}
C {devices/nmos4.sym} 2900 800 0 0 {name=N30 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l30g lab=even_held}
C {devices/lab_pin.sym} 2920 770 0 0 {name=l30d lab=even_keep_down}
C {devices/lab_pin.sym} 2920 830 0 0 {name=l30s lab=vss}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l30b lab=vss}
C {devices/pmos4.sym} 200 1100 0 0 {name=N31 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 120 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l31g lab=odd}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l31d lab=odd_up}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l31s lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l31b lab=vdd}
C {devices/pmos4.sym} 500 1100 0 0 {name=N32 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 420 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l32g lab=ck4}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l32d lab=odd_store}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l32s lab=odd_up}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l32b lab=vdd}
C {devices/nmos4.sym} 800 1100 0 0 {name=N33 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 720 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l33g lab=ck4b}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l33d lab=odd_store}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l33s lab=odd_down}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l33b lab=vss}
C {devices/nmos4.sym} 1100 1100 0 0 {name=N34 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 1020 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l34g lab=odd}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l34d lab=odd_down}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l34s lab=vss}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l34b lab=vss}
C {devices/pmos4.sym} 1400 1100 0 0 {name=N35 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives the next latch and the keeper} 1320 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l35g lab=odd_store}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l35d lab=odd_mid}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l35s lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l35b lab=vdd}
C {devices/nmos4.sym} 1700 1100 0 0 {name=N36 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives the next latch and the keeper} 1620 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l36g lab=odd_store}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l36d lab=odd_mid}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l36s lab=vss}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l36b lab=vss}
C {devices/pmos4.sym} 2000 1100 0 0 {name=N37 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1920 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l37g lab=odd_mid}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l37d lab=odd_keep_up}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l37s lab=vdd}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l37b lab=vdd}
C {devices/pmos4.sym} 2300 1100 0 0 {name=N38 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2220 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l38g lab=ck4b}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l38d lab=odd_store}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l38s lab=odd_keep_up}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l38b lab=vdd}
C {devices/nmos4.sym} 2600 1100 0 0 {name=N39 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l39g lab=ck4}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l39d lab=odd_store}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l39s lab=odd_keep_down}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l39b lab=vss}
C {devices/nmos4.sym} 2900 1100 0 0 {name=N40 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l40g lab=odd_mid}
C {devices/lab_pin.sym} 2920 1070 0 0 {name=l40d lab=odd_keep_down}
C {devices/lab_pin.sym} 2920 1130 0 0 {name=l40s lab=vss}
C {devices/lab_pin.sym} 2920 1100 0 0 {name=l40b lab=vss}
C {devices/pmos4.sym} 200 1400 0 0 {name=N41 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {sets the q edge, light output gate} 120 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l41g lab=even_held}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l41d lab=pick_even_up}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l41s lab=vdd}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l41b lab=vdd}
C {devices/pmos4.sym} 500 1400 0 0 {name=N42 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {sets the q edge, light output gate} 420 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l42g lab=ck4b}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l42d lab=line}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l42s lab=pick_even_up}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l42b lab=vdd}
C {devices/nmos4.sym} 800 1400 0 0 {name=N43 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {sets the q edge, light output gate} 720 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l43g lab=ck4}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l43d lab=line}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l43s lab=pick_even_down}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l43b lab=vss}
C {devices/nmos4.sym} 1100 1400 0 0 {name=N44 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {sets the q edge, light output gate} 1020 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l44g lab=even_held}
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l44d lab=pick_even_down}
C {devices/lab_pin.sym} 1120 1430 0 0 {name=l44s lab=vss}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l44b lab=vss}
C {devices/pmos4.sym} 1400 1400 0 0 {name=N45 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {mirror of the even side} 1320 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l45g lab=odd_held}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l45d lab=pick_odd_up}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l45s lab=vdd}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l45b lab=vdd}
C {devices/pmos4.sym} 1700 1400 0 0 {name=N46 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {mirror of the even side} 1620 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l46g lab=ck4}
C {devices/lab_pin.sym} 1720 1430 0 0 {name=l46d lab=line}
C {devices/lab_pin.sym} 1720 1370 0 0 {name=l46s lab=pick_odd_up}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l46b lab=vdd}
C {devices/nmos4.sym} 2000 1400 0 0 {name=N47 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {mirror of the even side} 1920 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l47g lab=ck4b}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l47d lab=line}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l47s lab=pick_odd_down}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l47b lab=vss}
C {devices/nmos4.sym} 2300 1400 0 0 {name=N48 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {mirror of the even side} 2220 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l48g lab=odd_held}
C {devices/lab_pin.sym} 2320 1370 0 0 {name=l48d lab=pick_odd_down}
C {devices/lab_pin.sym} 2320 1430 0 0 {name=l48s lab=vss}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l48b lab=vss}
C {devices/pmos4.sym} 2600 1400 0 0 {name=N49 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives two ser2 latch inputs} 2520 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l49g lab=line}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l49d lab=q}
C {devices/lab_pin.sym} 2620 1370 0 0 {name=l49s lab=vdd}
C {devices/lab_pin.sym} 2620 1400 0 0 {name=l49b lab=vdd}
C {devices/nmos4.sym} 2900 1400 0 0 {name=N50 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives two ser2 latch inputs} 2820 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l50g lab=line}
C {devices/lab_pin.sym} 2920 1370 0 0 {name=l50d lab=q}
C {devices/lab_pin.sym} 2920 1430 0 0 {name=l50s lab=vss}
C {devices/lab_pin.sym} 2920 1400 0 0 {name=l50b lab=vss}
C {devices/capa.sym} 200 1700 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 1670 0 0 {name=lc1t lab=d0_held}
C {devices/lab_pin.sym} 200 1730 0 0 {name=lc1b lab=vss}
C {devices/capa.sym} 320 1700 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 320 1670 0 0 {name=lc2t lab=d2_held}
C {devices/lab_pin.sym} 320 1730 0 0 {name=lc2b lab=vss}
C {devices/capa.sym} 440 1700 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 440 1670 0 0 {name=lc3t lab=d1_held}
C {devices/lab_pin.sym} 440 1730 0 0 {name=lc3b lab=vss}
C {devices/capa.sym} 560 1700 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 560 1670 0 0 {name=lc4t lab=d3_held}
C {devices/lab_pin.sym} 560 1730 0 0 {name=lc4b lab=vss}
C {devices/capa.sym} 680 1700 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 680 1670 0 0 {name=lc5t lab=pick0_up}
C {devices/lab_pin.sym} 680 1730 0 0 {name=lc5b lab=vss}
C {devices/capa.sym} 800 1700 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 1670 0 0 {name=lc6t lab=pick0_down}
C {devices/lab_pin.sym} 800 1730 0 0 {name=lc6b lab=vss}
C {devices/capa.sym} 920 1700 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 920 1670 0 0 {name=lc7t lab=pick2_up}
C {devices/lab_pin.sym} 920 1730 0 0 {name=lc7b lab=vss}
C {devices/capa.sym} 1040 1700 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=lc8t lab=pick2_down}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=lc8b lab=vss}
C {devices/capa.sym} 1160 1700 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1160 1670 0 0 {name=lc9t lab=even_line}
C {devices/lab_pin.sym} 1160 1730 0 0 {name=lc9b lab=vss}
C {devices/capa.sym} 1280 1700 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1280 1670 0 0 {name=lc10t lab=even}
C {devices/lab_pin.sym} 1280 1730 0 0 {name=lc10b lab=vss}
C {devices/capa.sym} 1400 1700 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=lc11t lab=pick1_up}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=lc11b lab=vss}
C {devices/capa.sym} 1520 1700 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=lc12t lab=pick1_down}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=lc12b lab=vss}
C {devices/capa.sym} 1640 1700 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1640 1670 0 0 {name=lc13t lab=pick3_up}
C {devices/lab_pin.sym} 1640 1730 0 0 {name=lc13b lab=vss}
C {devices/capa.sym} 1760 1700 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1760 1670 0 0 {name=lc14t lab=pick3_down}
C {devices/lab_pin.sym} 1760 1730 0 0 {name=lc14b lab=vss}
C {devices/capa.sym} 1880 1700 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1880 1670 0 0 {name=lc15t lab=odd_line}
C {devices/lab_pin.sym} 1880 1730 0 0 {name=lc15b lab=vss}
C {devices/capa.sym} 2000 1700 0 0 {name=C16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2000 1670 0 0 {name=lc16t lab=odd}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=lc16b lab=vss}
C {devices/capa.sym} 2120 1700 0 0 {name=C17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=lc17t lab=even_up}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=lc17b lab=vss}
C {devices/capa.sym} 2240 1700 0 0 {name=C18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2240 1670 0 0 {name=lc18t lab=even_down}
C {devices/lab_pin.sym} 2240 1730 0 0 {name=lc18b lab=vss}
C {devices/capa.sym} 2360 1700 0 0 {name=C19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2360 1670 0 0 {name=lc19t lab=even_store}
C {devices/lab_pin.sym} 2360 1730 0 0 {name=lc19b lab=vss}
C {devices/capa.sym} 2480 1700 0 0 {name=C20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2480 1670 0 0 {name=lc20t lab=even_held}
C {devices/lab_pin.sym} 2480 1730 0 0 {name=lc20b lab=vss}
C {devices/capa.sym} 2600 1700 0 0 {name=C21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2600 1670 0 0 {name=lc21t lab=even_keep_up}
C {devices/lab_pin.sym} 2600 1730 0 0 {name=lc21b lab=vss}
C {devices/capa.sym} 2720 1700 0 0 {name=C22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2720 1670 0 0 {name=lc22t lab=even_keep_down}
C {devices/lab_pin.sym} 2720 1730 0 0 {name=lc22b lab=vss}
C {devices/capa.sym} 2840 1700 0 0 {name=C23 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2840 1670 0 0 {name=lc23t lab=odd_up}
C {devices/lab_pin.sym} 2840 1730 0 0 {name=lc23b lab=vss}
C {devices/capa.sym} 2960 1700 0 0 {name=C24 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2960 1670 0 0 {name=lc24t lab=odd_down}
C {devices/lab_pin.sym} 2960 1730 0 0 {name=lc24b lab=vss}
C {devices/capa.sym} 3080 1700 0 0 {name=C25 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3080 1670 0 0 {name=lc25t lab=odd_store}
C {devices/lab_pin.sym} 3080 1730 0 0 {name=lc25b lab=vss}
C {devices/capa.sym} 3200 1700 0 0 {name=C26 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3200 1670 0 0 {name=lc26t lab=odd_mid}
C {devices/lab_pin.sym} 3200 1730 0 0 {name=lc26b lab=vss}
C {devices/capa.sym} 3320 1700 0 0 {name=C27 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3320 1670 0 0 {name=lc27t lab=odd_keep_up}
C {devices/lab_pin.sym} 3320 1730 0 0 {name=lc27b lab=vss}
C {devices/capa.sym} 3440 1700 0 0 {name=C28 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3440 1670 0 0 {name=lc28t lab=odd_keep_down}
C {devices/lab_pin.sym} 3440 1730 0 0 {name=lc28b lab=vss}
C {devices/capa.sym} 3560 1700 0 0 {name=C29 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3560 1670 0 0 {name=lc29t lab=pick_even_up}
C {devices/lab_pin.sym} 3560 1730 0 0 {name=lc29b lab=vss}
C {devices/capa.sym} 3680 1700 0 0 {name=C30 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3680 1670 0 0 {name=lc30t lab=pick_even_down}
C {devices/lab_pin.sym} 3680 1730 0 0 {name=lc30b lab=vss}
C {devices/capa.sym} 3800 1700 0 0 {name=C31 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3800 1670 0 0 {name=lc31t lab=pick_odd_up}
C {devices/lab_pin.sym} 3800 1730 0 0 {name=lc31b lab=vss}
C {devices/capa.sym} 3920 1700 0 0 {name=C32 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3920 1670 0 0 {name=lc32t lab=pick_odd_down}
C {devices/lab_pin.sym} 3920 1730 0 0 {name=lc32b lab=vss}
C {devices/capa.sym} 4040 1700 0 0 {name=C33 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 4040 1670 0 0 {name=lc33t lab=line}
C {devices/lab_pin.sym} 4040 1730 0 0 {name=lc33b lab=vss}
C {devices/capa.sym} 4160 1700 0 0 {name=C34 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 4160 1670 0 0 {name=lc34t lab=q}
C {devices/lab_pin.sym} 4160 1730 0 0 {name=lc34b lab=vss}
T {latch odd, open while ck4 high} 160 1900 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 200 2000 0 0 {name=N51 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 120 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l51g lab=odd_mid}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l51d lab=late_up}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l51s lab=vdd}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l51b lab=vdd}
C {devices/pmos4.sym} 500 2000 0 0 {name=N52 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 420 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l52g lab=ck4b}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l52d lab=late_store}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l52s lab=late_up}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l52b lab=vdd}
C {devices/nmos4.sym} 800 2000 0 0 {name=N53 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 720 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l53g lab=ck4}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l53d lab=late_store}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l53s lab=late_down}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l53b lab=vss}
C {devices/nmos4.sym} 1100 2000 0 0 {name=N54 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a ck4 cycle to settle} 1020 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l54g lab=odd_mid}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l54d lab=late_down}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l54s lab=vss}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l54b lab=vss}
C {devices/pmos4.sym} 1400 2000 0 0 {name=N55 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1320 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l55g lab=late_store}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l55d lab=odd_held}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l55s lab=vdd}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l55b lab=vdd}
C {devices/nmos4.sym} 1700 2000 0 0 {name=N56 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one mux input and the keeper} 1620 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l56g lab=late_store}
C {devices/lab_pin.sym} 1720 1970 0 0 {name=l56d lab=odd_held}
C {devices/lab_pin.sym} 1720 2030 0 0 {name=l56s lab=vss}
C {devices/lab_pin.sym} 1720 2000 0 0 {name=l56b lab=vss}
C {devices/pmos4.sym} 2000 2000 0 0 {name=N57 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1920 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l57g lab=odd_held}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l57d lab=late_keep_up}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l57s lab=vdd}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l57b lab=vdd}
C {devices/pmos4.sym} 2300 2000 0 0 {name=N58 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2220 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 2000 0 0 {name=l58g lab=ck4}
C {devices/lab_pin.sym} 2320 2030 0 0 {name=l58d lab=late_store}
C {devices/lab_pin.sym} 2320 1970 0 0 {name=l58s lab=late_keep_up}
C {devices/lab_pin.sym} 2320 2000 0 0 {name=l58b lab=vdd}
C {devices/nmos4.sym} 2600 2000 0 0 {name=N59 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l59g lab=ck4b}
C {devices/lab_pin.sym} 2620 1970 0 0 {name=l59d lab=late_store}
C {devices/lab_pin.sym} 2620 2030 0 0 {name=l59s lab=late_keep_down}
C {devices/lab_pin.sym} 2620 2000 0 0 {name=l59b lab=vss}
C {devices/nmos4.sym} 2900 2000 0 0 {name=N60 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 2000 0 0 {name=l60g lab=odd_held}
C {devices/lab_pin.sym} 2920 1970 0 0 {name=l60d lab=late_keep_down}
C {devices/lab_pin.sym} 2920 2030 0 0 {name=l60s lab=vss}
C {devices/lab_pin.sym} 2920 2000 0 0 {name=l60b lab=vss}
C {devices/capa.sym} 200 2300 0 0 {name=C35 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 2270 0 0 {name=lc35t lab=late_up}
C {devices/lab_pin.sym} 200 2330 0 0 {name=lc35b lab=vss}
C {devices/capa.sym} 320 2300 0 0 {name=C36 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 320 2270 0 0 {name=lc36t lab=late_down}
C {devices/lab_pin.sym} 320 2330 0 0 {name=lc36b lab=vss}
C {devices/capa.sym} 440 2300 0 0 {name=C37 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 440 2270 0 0 {name=lc37t lab=late_store}
C {devices/lab_pin.sym} 440 2330 0 0 {name=lc37b lab=vss}
C {devices/capa.sym} 560 2300 0 0 {name=C38 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 560 2270 0 0 {name=lc38t lab=odd_held}
C {devices/lab_pin.sym} 560 2330 0 0 {name=lc38b lab=vss}
C {devices/capa.sym} 680 2300 0 0 {name=C39 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 680 2270 0 0 {name=lc39t lab=late_keep_up}
C {devices/lab_pin.sym} 680 2330 0 0 {name=lc39b lab=vss}
C {devices/capa.sym} 800 2300 0 0 {name=C40 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 2270 0 0 {name=lc40t lab=late_keep_down}
C {devices/lab_pin.sym} 800 2330 0 0 {name=lc40b lab=vss}
