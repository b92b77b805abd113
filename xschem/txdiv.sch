v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by two on ck8, master open while ck8 low} 160 100 0 0 0.3 0.3 {}
T {slave open while ck8 high, ck4 buffers} 160 700 0 0 0.3 0.3 {}
T {divide by two on ck4} 160 1000 0 0 0.3 0.3 {}
T {ck2 buffers} 160 1600 0 0 0.3 0.3 {}
T {wire loads} 160 1900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=ck8}
C {devices/ipin.sym} -300 250 0 0 {name=p2 lab=ck8b}
C {devices/ipin.sym} -300 300 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -200 350 0 0 {name=p4 lab=ck4}
C {devices/opin.sym} -200 400 0 0 {name=p5 lab=ck4b}
C {devices/opin.sym} -200 450 0 0 {name=p6 lab=ck2}
C {devices/opin.sym} -200 500 0 0 {name=p7 lab=ck2b}
C {devices/iopin.sym} -300 550 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 600 0 0 {name=p9 lab=vss}
C {devices/pmos4.sym} 200 200 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static control, minimum} 120 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 200 0 0 {name=l1g lab=rst}
C {devices/lab_pin.sym} 220 230 0 0 {name=l1d lab=run}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1s lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l1b lab=vdd}
C {devices/nmos4.sym} 500 200 0 0 {name=N2 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static control, minimum} 420 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2g lab=rst}
C {devices/lab_pin.sym} 520 170 0 0 {name=l2d lab=run}
C {devices/lab_pin.sym} 520 230 0 0 {name=l2s lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l2b lab=vss}
C {devices/pmos4.sym} 800 200 0 0 {name=N3 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 720 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 200 0 0 {name=l3g lab=four_slave}
C {devices/lab_pin.sym} 820 230 0 0 {name=l3d lab=four_up}
C {devices/lab_pin.sym} 820 170 0 0 {name=l3s lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l3b lab=vdd}
C {devices/pmos4.sym} 1100 200 0 0 {name=N4 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 1020 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l4g lab=ck8}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l4d lab=four_master}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l4s lab=four_up}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l4b lab=vdd}
C {devices/nmos4.sym} 1400 200 0 0 {name=N5 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 1320 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l5g lab=ck8b}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l5d lab=four_master}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l5s lab=four_down}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l5b lab=vss}
C {devices/nmos4.sym} 1700 200 0 0 {name=N6 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, half a cycle to settle} 1620 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l6g lab=four_slave}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l6d lab=four_down}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l6s lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l6b lab=vss}
C {devices/pmos4.sym} 2000 200 0 0 {name=N7 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives two clocked inverters} 1920 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l7g lab=four_master}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l7d lab=four_master_bar}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l7s lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l7b lab=vdd}
C {devices/pmos4.sym} 2300 200 0 0 {name=N8 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {reset only, minimum} 2220 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l8g lab=run}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l8d lab=four_master_bar}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l8s lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l8b lab=vdd}
C {devices/nmos4.sym} 2600 200 0 0 {name=N9 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series match one pmos} 2520 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l9g lab=four_master}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l9d lab=four_master_bar}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l9s lab=four_master_stack}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l9b lab=vss}
C {devices/nmos4.sym} 2900 200 0 0 {name=N10 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series match one pmos} 2820 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l10g lab=run}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l10d lab=four_master_stack}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l10s lab=vss}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l10b lab=vss}
C {devices/pmos4.sym} 200 500 0 0 {name=N11 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 120 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 500 0 0 {name=l11g lab=four_master_bar}
C {devices/lab_pin.sym} 220 530 0 0 {name=l11d lab=four_hold_up}
C {devices/lab_pin.sym} 220 470 0 0 {name=l11s lab=vdd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l11b lab=vdd}
C {devices/pmos4.sym} 500 500 0 0 {name=N12 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 420 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 500 0 0 {name=l12g lab=ck8b}
C {devices/lab_pin.sym} 520 530 0 0 {name=l12d lab=four_master}
C {devices/lab_pin.sym} 520 470 0 0 {name=l12s lab=four_hold_up}
C {devices/lab_pin.sym} 520 500 0 0 {name=l12b lab=vdd}
C {devices/nmos4.sym} 800 500 0 0 {name=N13 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 720 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 500 0 0 {name=l13g lab=ck8}
C {devices/lab_pin.sym} 820 470 0 0 {name=l13d lab=four_master}
C {devices/lab_pin.sym} 820 530 0 0 {name=l13s lab=four_hold_down}
C {devices/lab_pin.sym} 820 500 0 0 {name=l13b lab=vss}
C {devices/nmos4.sym} 1100 500 0 0 {name=N14 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1020 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l14g lab=four_master_bar}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l14d lab=four_hold_down}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l14s lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l14b lab=vss}
C {devices/pmos4.sym} 1400 500 0 0 {name=N15 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck8 to ck4 delay} 1320 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l15g lab=four_master_bar}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l15d lab=four_pass_up}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l15s lab=vdd}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l15b lab=vdd}
C {devices/pmos4.sym} 1700 500 0 0 {name=N16 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck8 to ck4 delay} 1620 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l16g lab=ck8b}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l16d lab=four_slave}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l16s lab=four_pass_up}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l16b lab=vdd}
C {devices/nmos4.sym} 2000 500 0 0 {name=N17 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck8 to ck4 delay} 1920 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l17g lab=ck8}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l17d lab=four_slave}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l17s lab=four_pass_down}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l17b lab=vss}
C {devices/nmos4.sym} 2300 500 0 0 {name=N18 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck8 to ck4 delay} 2220 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l18g lab=four_master_bar}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l18d lab=four_pass_down}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l18s lab=vss}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l18b lab=vss}
C {devices/pmos4.sym} 2600 500 0 0 {name=N19 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives the ck4 buffer} 2520 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l19g lab=four_slave}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l19d lab=four_slave_bar}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l19s lab=vdd}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l19b lab=vdd}
C {devices/pmos4.sym} 2900 500 0 0 {name=N20 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives the ck4 buffer} 2820 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l20g lab=run}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l20d lab=four_slave_bar}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l20s lab=vdd}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l20b lab=vdd}
C {devices/nmos4.sym} 200 800 0 0 {name=N21 model=nmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {drives the ck4 buffer} 120 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21g lab=four_slave}
C {devices/lab_pin.sym} 220 770 0 0 {name=l21d lab=four_slave_bar}
C {devices/lab_pin.sym} 220 830 0 0 {name=l21s lab=four_slave_stack}
C {devices/lab_pin.sym} 220 800 0 0 {name=l21b lab=vss}
C {devices/nmos4.sym} 500 800 0 0 {name=N22 model=nmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {drives the ck4 buffer} 420 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 800 0 0 {name=l22g lab=run}
C {devices/lab_pin.sym} 520 770 0 0 {name=l22d lab=four_slave_stack}
C {devices/lab_pin.sym} 520 830 0 0 {name=l22s lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l22b lab=vss}
C {devices/pmos4.sym} 800 800 0 0 {name=N23 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 720 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 800 0 0 {name=l23g lab=four_slave_bar}
C {devices/lab_pin.sym} 820 830 0 0 {name=l23d lab=four_keep_up}
C {devices/lab_pin.sym} 820 770 0 0 {name=l23s lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l23b lab=vdd}
C {devices/pmos4.sym} 1100 800 0 0 {name=N24 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1020 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l24g lab=ck8}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l24d lab=four_slave}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l24s lab=four_keep_up}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l24b lab=vdd}
C {devices/nmos4.sym} 1400 800 0 0 {name=N25 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1320 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l25g lab=ck8b}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l25d lab=four_slave}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l25s lab=four_keep_down}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l25b lab=vss}
C {devices/nmos4.sym} 1700 800 0 0 {name=N26 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1620 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l26g lab=four_slave_bar}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l26d lab=four_keep_down}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l26s lab=vss}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l26b lab=vss}
C {devices/pmos4.sym} 2000 800 0 0 {name=N27 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {two ser4 second levels and the ck2 flop} 1920 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l27g lab=four_slave_bar}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l27d lab=ck4}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l27s lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l27b lab=vdd}
C {devices/nmos4.sym} 2300 800 0 0 {name=N28 model=nmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {two ser4 second levels and the ck2 flop} 2220 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l28g lab=four_slave_bar}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l28d lab=ck4}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l28s lab=vss}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l28b lab=vss}
C {devices/pmos4.sym} 2600 800 0 0 {name=N29 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {same load as ck4} 2520 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l29g lab=four_slave}
C {devices/lab_pin.sym} 2620 830 0 0 {name=l29d lab=ck4b}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l29s lab=vdd}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l29b lab=vdd}
C {devices/nmos4.sym} 2900 800 0 0 {name=N30 model=nmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {same load as ck4} 2820 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l30g lab=four_slave}
C {devices/lab_pin.sym} 2920 770 0 0 {name=l30d lab=ck4b}
C {devices/lab_pin.sym} 2920 830 0 0 {name=l30s lab=vss}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l30b lab=vss}
C {devices/pmos4.sym} 200 1100 0 0 {name=N31 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz toggle} 120 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l31g lab=two_slave}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l31d lab=two_up}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l31s lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l31b lab=vdd}
C {devices/pmos4.sym} 500 1100 0 0 {name=N32 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz toggle} 420 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l32g lab=ck4}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l32d lab=two_master}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l32s lab=two_up}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l32b lab=vdd}
C {devices/nmos4.sym} 800 1100 0 0 {name=N33 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz toggle} 720 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l33g lab=ck4b}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l33d lab=two_master}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l33s lab=two_down}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l33b lab=vss}
C {devices/nmos4.sym} 1100 1100 0 0 {name=N34 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum, 4 GHz toggle} 1020 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l34g lab=two_slave}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l34d lab=two_down}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l34s lab=vss}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l34b lab=vss}
C {devices/pmos4.sym} 1400 1100 0 0 {name=N35 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives two clocked inverters} 1320 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l35g lab=two_master}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l35d lab=two_master_bar}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l35s lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l35b lab=vdd}
C {devices/pmos4.sym} 1700 1100 0 0 {name=N36 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {reset only, minimum} 1620 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l36g lab=run}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l36d lab=two_master_bar}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l36s lab=vdd}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l36b lab=vdd}
C {devices/nmos4.sym} 2000 1100 0 0 {name=N37 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series match one pmos} 1920 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l37g lab=two_master}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l37d lab=two_master_bar}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l37s lab=two_master_stack}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l37b lab=vss}
C {devices/nmos4.sym} 2300 1100 0 0 {name=N38 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series match one pmos} 2220 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l38g lab=run}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l38d lab=two_master_stack}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l38s lab=vss}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l38b lab=vss}
C {devices/pmos4.sym} 2600 1100 0 0 {name=N39 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2520 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l39g lab=two_master_bar}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l39d lab=two_hold_up}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l39s lab=vdd}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l39b lab=vdd}
C {devices/pmos4.sym} 2900 1100 0 0 {name=N40 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 2820 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l40g lab=ck4b}
C {devices/lab_pin.sym} 2920 1130 0 0 {name=l40d lab=two_master}
C {devices/lab_pin.sym} 2920 1070 0 0 {name=l40s lab=two_hold_up}
C {devices/lab_pin.sym} 2920 1100 0 0 {name=l40b lab=vdd}
C {devices/nmos4.sym} 200 1400 0 0 {name=N41 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 120 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l41g lab=ck4}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l41d lab=two_master}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l41s lab=two_hold_down}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l41b lab=vss}
C {devices/nmos4.sym} 500 1400 0 0 {name=N42 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 420 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l42g lab=two_master_bar}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l42d lab=two_hold_down}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l42s lab=vss}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l42b lab=vss}
C {devices/pmos4.sym} 800 1400 0 0 {name=N43 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck4 to ck2 delay} 720 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l43g lab=two_master_bar}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l43d lab=two_pass_up}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l43s lab=vdd}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l43b lab=vdd}
C {devices/pmos4.sym} 1100 1400 0 0 {name=N44 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck4 to ck2 delay} 1020 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l44g lab=ck4b}
C {devices/lab_pin.sym} 1120 1430 0 0 {name=l44d lab=two_slave}
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l44s lab=two_pass_up}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l44b lab=vdd}
C {devices/nmos4.sym} 1400 1400 0 0 {name=N45 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck4 to ck2 delay} 1320 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l45g lab=ck4}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l45d lab=two_slave}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l45s lab=two_pass_down}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l45b lab=vss}
C {devices/nmos4.sym} 1700 1400 0 0 {name=N46 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {sets ck4 to ck2 delay} 1620 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l46g lab=two_master_bar}
C {devices/lab_pin.sym} 1720 1370 0 0 {name=l46d lab=two_pass_down}
C {devices/lab_pin.sym} 1720 1430 0 0 {name=l46s lab=vss}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l46b lab=vss}
C {devices/pmos4.sym} 2000 1400 0 0 {name=N47 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives the ck2 buffer} 1920 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l47g lab=two_slave}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l47d lab=two_slave_bar}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l47s lab=vdd}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l47b lab=vdd}
C {devices/pmos4.sym} 2300 1400 0 0 {name=N48 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives the ck2 buffer} 2220 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l48g lab=run}
C {devices/lab_pin.sym} 2320 1430 0 0 {name=l48d lab=two_slave_bar}
C {devices/lab_pin.sym} 2320 1370 0 0 {name=l48s lab=vdd}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l48b lab=vdd}
C {devices/nmos4.sym} 2600 1400 0 0 {name=N49 model=nmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {drives the ck2 buffer} 2520 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l49g lab=two_slave}
C {devices/lab_pin.sym} 2620 1370 0 0 {name=l49d lab=two_slave_bar}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l49s lab=two_slave_stack}
C {devices/lab_pin.sym} 2620 1400 0 0 {name=l49b lab=vss}
C {devices/nmos4.sym} 2900 1400 0 0 {name=N50 model=nmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {drives the ck2 buffer} 2820 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l50g lab=run}
C {devices/lab_pin.sym} 2920 1370 0 0 {name=l50d lab=two_slave_stack}
C {devices/lab_pin.sym} 2920 1430 0 0 {name=l50s lab=vss}
C {devices/lab_pin.sym} 2920 1400 0 0 {name=l50b lab=vss}
C {devices/pmos4.sym} 200 1700 0 0 {name=N51 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 120 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l51g lab=two_slave_bar}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l51d lab=two_keep_up}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l51s lab=vdd}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l51b lab=vdd}
C {devices/pmos4.sym} 500 1700 0 0 {name=N52 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 420 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l52g lab=ck4}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l52d lab=two_slave}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l52s lab=two_keep_up}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l52b lab=vdd}
C {devices/nmos4.sym} 800 1700 0 0 {name=N53 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 720 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l53g lab=ck4b}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l53d lab=two_slave}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l53s lab=two_keep_down}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l53b lab=vss}
C {devices/nmos4.sym} 1100 1700 0 0 {name=N54 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {minimum keeper} 1020 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l54g lab=two_slave_bar}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l54d lab=two_keep_down}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l54s lab=vss}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l54b lab=vss}
C {devices/pmos4.sym} 1400 1700 0 0 {name=N55 model=pmos_rvt w=0 l=20n m=1 extra="nfin=6"}
T {eight launch flops and eight kit latches} 1320 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l55g lab=two_slave_bar}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l55d lab=ck2}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l55s lab=vdd}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l55b lab=vdd}
C {devices/nmos4.sym} 1700 1700 0 0 {name=N56 model=nmos_rvt w=0 l=20n m=1 extra="nfin=6"}
T {eight launch flops and eight kit latches} 1620 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l56g lab=two_slave_bar}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l56d lab=ck2}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l56s lab=vss}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l56b lab=vss}
C {devices/pmos4.sym} 2000 1700 0 0 {name=N57 model=pmos_rvt w=0 l=20n m=1 extra="nfin=6"}
T {matches ck2 for equal edges} 1920 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l57g lab=two_slave}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l57d lab=ck2b}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l57s lab=vdd}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l57b lab=vdd}
C {devices/nmos4.sym} 2300 1700 0 0 {name=N58 model=nmos_rvt w=0 l=20n m=1 extra="nfin=6"}
T {matches ck2 for equal edges} 2220 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l58g lab=two_slave}
C {devices/lab_pin.sym} 2320 1670 0 0 {name=l58d lab=ck2b}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l58s lab=vss}
C {devices/lab_pin.sym} 2320 1700 0 0 {name=l58b lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=lc1t lab=run}
C {devices/lab_pin.sym} 200 2030 0 0 {name=lc1b lab=vss}
C {devices/capa.sym} 320 2000 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 320 1970 0 0 {name=lc2t lab=four_up}
C {devices/lab_pin.sym} 320 2030 0 0 {name=lc2b lab=vss}
C {devices/capa.sym} 440 2000 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 440 1970 0 0 {name=lc3t lab=four_down}
C {devices/lab_pin.sym} 440 2030 0 0 {name=lc3b lab=vss}
C {devices/capa.sym} 560 2000 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 560 1970 0 0 {name=lc4t lab=four_master}
C {devices/lab_pin.sym} 560 2030 0 0 {name=lc4b lab=vss}
C {devices/capa.sym} 680 2000 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 680 1970 0 0 {name=lc5t lab=four_master_bar}
C {devices/lab_pin.sym} 680 2030 0 0 {name=lc5b lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=lc6t lab=four_master_stack}
C {devices/lab_pin.sym} 800 2030 0 0 {name=lc6b lab=vss}
C {devices/capa.sym} 920 2000 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 920 1970 0 0 {name=lc7t lab=four_hold_up}
C {devices/lab_pin.sym} 920 2030 0 0 {name=lc7b lab=vss}
C {devices/capa.sym} 1040 2000 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=lc8t lab=four_hold_down}
C {devices/lab_pin.sym} 1040 2030 0 0 {name=lc8b lab=vss}
C {devices/capa.sym} 1160 2000 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1160 1970 0 0 {name=lc9t lab=four_pass_up}
C {devices/lab_pin.sym} 1160 2030 0 0 {name=lc9b lab=vss}
C {devices/capa.sym} 1280 2000 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1280 1970 0 0 {name=lc10t lab=four_pass_down}
C {devices/lab_pin.sym} 1280 2030 0 0 {name=lc10b lab=vss}
C {devices/capa.sym} 1400 2000 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=lc11t lab=four_slave}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=lc11b lab=vss}
C {devices/capa.sym} 1520 2000 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=lc12t lab=four_slave_bar}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=lc12b lab=vss}
C {devices/capa.sym} 1640 2000 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1640 1970 0 0 {name=lc13t lab=four_slave_stack}
C {devices/lab_pin.sym} 1640 2030 0 0 {name=lc13b lab=vss}
C {devices/capa.sym} 1760 2000 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1760 1970 0 0 {name=lc14t lab=four_keep_up}
C {devices/lab_pin.sym} 1760 2030 0 0 {name=lc14b lab=vss}
C {devices/capa.sym} 1880 2000 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1880 1970 0 0 {name=lc15t lab=four_keep_down}
C {devices/lab_pin.sym} 1880 2030 0 0 {name=lc15b lab=vss}
C {devices/capa.sym} 2000 2000 0 0 {name=C16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=lc16t lab=ck4}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=lc16b lab=vss}
C {devices/capa.sym} 2120 2000 0 0 {name=C17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=lc17t lab=ck4b}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=lc17b lab=vss}
C {devices/capa.sym} 2240 2000 0 0 {name=C18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2240 1970 0 0 {name=lc18t lab=two_up}
C {devices/lab_pin.sym} 2240 2030 0 0 {name=lc18b lab=vss}
C {devices/capa.sym} 2360 2000 0 0 {name=C19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2360 1970 0 0 {name=lc19t lab=two_down}
C {devices/lab_pin.sym} 2360 2030 0 0 {name=lc19b lab=vss}
C {devices/capa.sym} 2480 2000 0 0 {name=C20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2480 1970 0 0 {name=lc20t lab=two_master}
C {devices/lab_pin.sym} 2480 2030 0 0 {name=lc20b lab=vss}
C {devices/capa.sym} 2600 2000 0 0 {name=C21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2600 1970 0 0 {name=lc21t lab=two_master_bar}
C {devices/lab_pin.sym} 2600 2030 0 0 {name=lc21b lab=vss}
C {devices/capa.sym} 2720 2000 0 0 {name=C22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2720 1970 0 0 {name=lc22t lab=two_master_stack}
C {devices/lab_pin.sym} 2720 2030 0 0 {name=lc22b lab=vss}
C {devices/capa.sym} 2840 2000 0 0 {name=C23 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2840 1970 0 0 {name=lc23t lab=two_hold_up}
C {devices/lab_pin.sym} 2840 2030 0 0 {name=lc23b lab=vss}
C {devices/capa.sym} 2960 2000 0 0 {name=C24 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2960 1970 0 0 {name=lc24t lab=two_hold_down}
C {devices/lab_pin.sym} 2960 2030 0 0 {name=lc24b lab=vss}
C {devices/capa.sym} 3080 2000 0 0 {name=C25 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3080 1970 0 0 {name=lc25t lab=two_pass_up}
C {devices/lab_pin.sym} 3080 2030 0 0 {name=lc25b lab=vss}
C {devices/capa.sym} 3200 2000 0 0 {name=C26 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3200 1970 0 0 {name=lc26t lab=two_pass_down}
C {devices/lab_pin.sym} 3200 2030 0 0 {name=lc26b lab=vss}
C {devices/capa.sym} 3320 2000 0 0 {name=C27 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3320 1970 0 0 {name=lc27t lab=two_slave}
C {devices/lab_pin.sym} 3320 2030 0 0 {name=lc27b lab=vss}
C {devices/capa.sym} 3440 2000 0 0 {name=C28 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3440 1970 0 0 {name=lc28t lab=two_slave_bar}
C {devices/lab_pin.sym} 3440 2030 0 0 {name=lc28b lab=vss}
C {devices/capa.sym} 3560 2000 0 0 {name=C29 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3560 1970 0 0 {name=lc29t lab=two_slave_stack}
C {devices/lab_pin.sym} 3560 2030 0 0 {name=lc29b lab=vss}
C {devices/capa.sym} 3680 2000 0 0 {name=C30 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3680 1970 0 0 {name=lc30t lab=two_keep_up}
C {devices/lab_pin.sym} 3680 2030 0 0 {name=lc30b lab=vss}
C {devices/capa.sym} 3800 2000 0 0 {name=C31 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3800 1970 0 0 {name=lc31t lab=two_keep_down}
C {devices/lab_pin.sym} 3800 2030 0 0 {name=lc31b lab=vss}
C {devices/capa.sym} 3920 2000 0 0 {name=C32 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 3920 1970 0 0 {name=lc32t lab=ck2}
C {devices/lab_pin.sym} 3920 2030 0 0 {name=lc32b lab=vss}
C {devices/capa.sym} 4040 2000 0 0 {name=C33 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 4040 1970 0 0 {name=lc33t lab=ck2b}
C {devices/lab_pin.sym} 4040 2030 0 0 {name=lc33b lab=vss}
