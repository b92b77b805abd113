v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -2400 0 0 {name=p1 lab=i}
C {devices/ipin.sym} 0 -2380 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} 0 -2360 0 0 {name=p3 lab=q}
C {devices/ipin.sym} 0 -2340 0 0 {name=p4 lab=qb}
C {devices/ipin.sym} 0 -2320 0 0 {name=p5 lab=therm0}
C {devices/ipin.sym} 0 -2300 0 0 {name=p6 lab=therm1}
C {devices/ipin.sym} 0 -2280 0 0 {name=p7 lab=therm2}
C {devices/ipin.sym} 0 -2260 0 0 {name=p8 lab=therm3}
C {devices/ipin.sym} 0 -2240 0 0 {name=p9 lab=therm4}
C {devices/ipin.sym} 0 -2220 0 0 {name=p10 lab=therm5}
C {devices/ipin.sym} 0 -2200 0 0 {name=p11 lab=therm6}
C {devices/ipin.sym} 0 -2180 0 0 {name=p12 lab=therm7}
C {devices/ipin.sym} 0 -2160 0 0 {name=p13 lab=therm8}
C {devices/ipin.sym} 0 -2140 0 0 {name=p14 lab=therm9}
C {devices/ipin.sym} 0 -2120 0 0 {name=p15 lab=therm10}
C {devices/ipin.sym} 0 -2100 0 0 {name=p16 lab=therm11}
C {devices/ipin.sym} 0 -2080 0 0 {name=p17 lab=therm12}
C {devices/ipin.sym} 0 -2060 0 0 {name=p18 lab=therm13}
C {devices/ipin.sym} 0 -2040 0 0 {name=p19 lab=therm14}
C {devices/ipin.sym} 0 -2020 0 0 {name=p20 lab=therm15}
C {devices/ipin.sym} 0 -2000 0 0 {name=p21 lab=sign0}
C {devices/ipin.sym} 0 -1980 0 0 {name=p22 lab=sign1}
C {devices/ipin.sym} 0 -1960 0 0 {name=p23 lab=ck2}
C {devices/ipin.sym} 0 -1940 0 0 {name=p24 lab=vbn}
C {devices/opin.sym} 300 -2400 0 0 {name=p25 lab=ckd}
C {devices/opin.sym} 300 -2380 0 0 {name=p26 lab=ckdb}
C {devices/opin.sym} 300 -2360 0 0 {name=p27 lab=cke}
C {devices/opin.sym} 300 -2340 0 0 {name=p28 lab=ckeb}
C {devices/iopin.sym} 300 -2300 0 0 {name=p29 lab=vdd}
C {devices/iopin.sym} 300 -2280 0 0 {name=p30 lab=vss}
T {CODE RETIMING} 0 -1600 0 0 0.4 0.4 {}
C {devices/pmos4.sym} 100 -1450 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {ck2 input, drives the 36 clocked nmos of the flops} 60 -1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -1450 0 0 {name=l1 lab=ck2}
C {devices/lab_pin.sym} 120 -1480 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -1420 0 0 {name=l3 lab=ck2_bar}
C {devices/lab_pin.sym} 120 -1450 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 100 -1350 0 0 {name=N2 model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
C {devices/lab_pin.sym} 80 -1350 0 0 {name=l5 lab=ck2}
C {devices/lab_pin.sym} 120 -1380 0 0 {name=l6 lab=ck2_bar}
C {devices/lab_pin.sym} 120 -1320 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -1350 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 300 -1450 0 0 {name=N3 model=pmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {drives the 36 clocked pmos} 260 -1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -1450 0 0 {name=l9 lab=ck2_bar}
C {devices/lab_pin.sym} 320 -1480 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -1420 0 0 {name=l11 lab=retime}
C {devices/lab_pin.sym} 320 -1450 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 300 -1350 0 0 {name=N4 model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
C {devices/lab_pin.sym} 280 -1350 0 0 {name=l13 lab=ck2_bar}
C {devices/lab_pin.sym} 320 -1380 0 0 {name=l14 lab=retime}
C {devices/lab_pin.sym} 320 -1320 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -1350 0 0 {name=l16 lab=vss}
T {C2MOS master-slave flops, one per code line, so a step toggles one held line. They cost far fewer devices than the kit flop. The master is dynamic while ck2 is high.} 520 -1530 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 -1450 0 0 {name=N5[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {master input, loads the code line lightly} 560 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -1450 0 0 {name=l17 lab=sign1,sign0,therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 620 -1480 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -1420 0 0 {name=l19 lab=master_up[17:0]}
C {devices/lab_pin.sym} 620 -1450 0 0 {name=l20 lab=vdd}
C {devices/pmos4.sym} 600 -1350 0 0 {name=N6[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {master open while ck2 is low} 560 -1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -1350 0 0 {name=l21 lab=retime}
C {devices/lab_pin.sym} 620 -1380 0 0 {name=l22 lab=master_up[17:0]}
C {devices/lab_pin.sym} 620 -1320 0 0 {name=l23 lab=master[17:0]}
C {devices/lab_pin.sym} 620 -1350 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 800 -1450 0 0 {name=N7[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {clocked side of the master} 760 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -1450 0 0 {name=l25 lab=ck2_bar}
C {devices/lab_pin.sym} 820 -1480 0 0 {name=l26 lab=master[17:0]}
C {devices/lab_pin.sym} 820 -1420 0 0 {name=l27 lab=master_down[17:0]}
C {devices/lab_pin.sym} 820 -1450 0 0 {name=l28 lab=vss}
C {devices/nmos4.sym} 800 -1350 0 0 {name=N8[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {master input} 760 -1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -1350 0 0 {name=l29 lab=sign1,sign0,therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 820 -1380 0 0 {name=l30 lab=master_down[17:0]}
C {devices/lab_pin.sym} 820 -1320 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 -1350 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 1000 -1450 0 0 {name=N9[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {slave, drives the steering or pass gates} 960 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1450 0 0 {name=l33 lab=master[17:0]}
C {devices/lab_pin.sym} 1020 -1480 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1020 -1420 0 0 {name=l35 lab=slave_up[17:0]}
C {devices/lab_pin.sym} 1020 -1450 0 0 {name=l36 lab=vdd}
C {devices/pmos4.sym} 1000 -1350 0 0 {name=N10[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {slave open while ck2 is high} 960 -1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1350 0 0 {name=l37 lab=ck2_bar}
C {devices/lab_pin.sym} 1020 -1380 0 0 {name=l38 lab=slave_up[17:0]}
C {devices/lab_pin.sym} 1020 -1320 0 0 {name=l39 lab=sign1_held,sign0_held,therm_held[15:0]}
C {devices/lab_pin.sym} 1020 -1350 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 1200 -1450 0 0 {name=N11[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {clocked side of the slave} 1160 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -1450 0 0 {name=l41 lab=retime}
C {devices/lab_pin.sym} 1220 -1480 0 0 {name=l42 lab=sign1_held,sign0_held,therm_held[15:0]}
C {devices/lab_pin.sym} 1220 -1420 0 0 {name=l183 lab=slave_down[17:0]}
C {devices/lab_pin.sym} 1220 -1450 0 0 {name=l184 lab=vss}
C {devices/nmos4.sym} 1200 -1350 0 0 {name=N12[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {slave input} 1160 -1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -1350 0 0 {name=l185 lab=master[17:0]}
C {devices/lab_pin.sym} 1220 -1380 0 0 {name=l186 lab=slave_down[17:0]}
C {devices/lab_pin.sym} 1220 -1320 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1220 -1350 0 0 {name=l188 lab=vss}
C {devices/pmos4.sym} 1400 -1450 0 0 {name=N13[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {complement line, drives two steering gates or four pass gates} 1360 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -1450 0 0 {name=l189 lab=sign1_held,sign0_held,therm_held[15:0]}
C {devices/lab_pin.sym} 1420 -1480 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 1420 -1420 0 0 {name=l191 lab=sign1_held_bar,sign0_held_bar,therm_held_bar[15:0]}
C {devices/lab_pin.sym} 1420 -1450 0 0 {name=l192 lab=vdd}
C {devices/nmos4.sym} 1400 -1350 0 0 {name=N14[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
C {devices/lab_pin.sym} 1380 -1350 0 0 {name=l193 lab=sign1_held,sign0_held,therm_held[15:0]}
C {devices/lab_pin.sym} 1420 -1380 0 0 {name=l194 lab=sign1_held_bar,sign0_held_bar,therm_held_bar[15:0]}
C {devices/lab_pin.sym} 1420 -1320 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1420 -1350 0 0 {name=l196 lab=vss}
T {CURRENT UNITS} 0 -1200 0 0 0.4 0.4 {}
C {devices/nmos4.sym} 100 -1000 0 0 {name=N15[15:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {unit tail of mixer D, half the pibias diode} 60 -950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l44 lab=tail_d[15:0]}
C {devices/lab_pin.sym} 120 -970 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l46 lab=vss}
C {devices/nmos4.sym} 300 -1100 0 0 {name=N16[15:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {steers a unit to the Q side, small drop in triode} 260 -1170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l47 lab=therm_held[15:0]}
C {devices/lab_pin.sym} 320 -1130 0 0 {name=l48 lab=source_qd}
C {devices/lab_pin.sym} 320 -1070 0 0 {name=l49 lab=tail_d[15:0]}
C {devices/lab_pin.sym} 320 -1100 0 0 {name=l50 lab=vss}
C {devices/nmos4.sym} 500 -1100 0 0 {name=N17[15:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {matched to the Q-side switch} 460 -1170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l51 lab=therm_held_bar[15:0]}
C {devices/lab_pin.sym} 520 -1130 0 0 {name=l52 lab=source_id}
C {devices/lab_pin.sym} 520 -1070 0 0 {name=l53 lab=tail_d[15:0]}
C {devices/lab_pin.sym} 520 -1100 0 0 {name=l54 lab=vss}
C {devices/nmos4.sym} 700 -1000 0 0 {name=N18[15:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {unit tail of mixer E} 660 -950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l56 lab=tail_e[15:0]}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l58 lab=vss}
C {devices/nmos4.sym} 900 -1100 0 0 {name=N19[15:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {as in mixer D} 860 -1170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l59 lab=therm_held[15:0]}
C {devices/lab_pin.sym} 920 -1130 0 0 {name=l60 lab=source_qe}
C {devices/lab_pin.sym} 920 -1070 0 0 {name=l61 lab=tail_e[15:0]}
C {devices/lab_pin.sym} 920 -1100 0 0 {name=l62 lab=vss}
C {devices/nmos4.sym} 1100 -1100 0 0 {name=N20[15:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {as in mixer D} 1060 -1170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -1100 0 0 {name=l63 lab=therm_held_bar[15:0]}
C {devices/lab_pin.sym} 1120 -1130 0 0 {name=l64 lab=source_ie}
C {devices/lab_pin.sym} 1120 -1070 0 0 {name=l65 lab=tail_e[15:0]}
C {devices/lab_pin.sym} 1120 -1100 0 0 {name=l66 lab=vss}
T {SWITCHING PAIRS} 0 -900 0 0 0.4 0.4 {}
C {devices/nmos4.sym} 100 -800 0 0 {name=N21 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {wide, so all 16 units on one side leave the tails some headroom} 60 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l67 lab=gate_id_plus}
C {devices/lab_pin.sym} 120 -830 0 0 {name=l68 lab=sum_db}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l69 lab=source_id}
C {devices/lab_pin.sym} 120 -800 0 0 {name=l70 lab=vss}
C {devices/nmos4.sym} 300 -800 0 0 {name=N22 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 260 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l71 lab=gate_id_minus}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l72 lab=sum_d}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l73 lab=source_id}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l74 lab=vss}
C {devices/nmos4.sym} 500 -800 0 0 {name=N23 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 460 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l75 lab=gate_qd_plus}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l76 lab=sum_db}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l77 lab=source_qd}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l78 lab=vss}
C {devices/nmos4.sym} 700 -800 0 0 {name=N24 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 660 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l79 lab=gate_qd_minus}
C {devices/lab_pin.sym} 720 -830 0 0 {name=l80 lab=sum_d}
C {devices/lab_pin.sym} 720 -770 0 0 {name=l81 lab=source_qd}
C {devices/lab_pin.sym} 720 -800 0 0 {name=l82 lab=vss}
C {devices/nmos4.sym} 900 -800 0 0 {name=N25 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 860 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l83 lab=gate_ie_plus}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l84 lab=sum_eb}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l85 lab=source_ie}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l86 lab=vss}
C {devices/nmos4.sym} 1100 -800 0 0 {name=N26 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 1060 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l87 lab=gate_ie_minus}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l88 lab=sum_e}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l89 lab=source_ie}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l90 lab=vss}
C {devices/nmos4.sym} 1300 -800 0 0 {name=N27 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 1260 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l91 lab=gate_qe_plus}
C {devices/lab_pin.sym} 1320 -830 0 0 {name=l92 lab=sum_eb}
C {devices/lab_pin.sym} 1320 -770 0 0 {name=l93 lab=source_qe}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l94 lab=vss}
C {devices/nmos4.sym} 1500 -800 0 0 {name=N28 model=nmos_slvt w=0 l=20n m=1 extra="nfin=20"}
T {matched} 1460 -870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l95 lab=gate_qe_minus}
C {devices/lab_pin.sym} 1520 -830 0 0 {name=l96 lab=sum_e}
C {devices/lab_pin.sym} 1520 -770 0 0 {name=l97 lab=source_qe}
C {devices/lab_pin.sym} 1520 -800 0 0 {name=l98 lab=vss}
T {SIGN PASS GATES} 0 -700 0 0 0.4 0.4 {}
T {A side's sign only changes while that side carries no current, so these gates never switch a live pair.} 0 -680 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 100 -600 0 0 {name=N29[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {passes the true phase with sign0 low; few ps into a pair gate} 60 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l99 lab=sign0_held_bar}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l100 lab=gate_ie_minus,gate_ie_plus,gate_id_minus,gate_id_plus}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l101 lab=qb,q,ib,i}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l102 lab=vss}
C {devices/pmos4.sym} 300 -600 0 0 {name=N30[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {complement of the nmos} 260 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l103 lab=sign0_held}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l104 lab=gate_ie_minus,gate_ie_plus,gate_id_minus,gate_id_plus}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l105 lab=qb,q,ib,i}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l106 lab=vdd}
C {devices/nmos4.sym} 500 -600 0 0 {name=N31[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {passes the inverted phase with sign0 high} 460 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l107 lab=sign0_held}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l108 lab=gate_ie_minus,gate_ie_plus,gate_id_minus,gate_id_plus}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l109 lab=q,qb,i,ib}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l110 lab=vss}
C {devices/pmos4.sym} 700 -600 0 0 {name=N32[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {complement of the nmos} 660 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l111 lab=sign0_held_bar}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l112 lab=gate_ie_minus,gate_ie_plus,gate_id_minus,gate_id_plus}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l113 lab=q,qb,i,ib}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l114 lab=vdd}
C {devices/nmos4.sym} 900 -600 0 0 {name=N33[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {passes the true phase with sign1 low} 860 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l115 lab=sign1_held_bar}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l116 lab=gate_qe_minus,gate_qe_plus,gate_qd_minus,gate_qd_plus}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l117 lab=i,ib,qb,q}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l118 lab=vss}
C {devices/pmos4.sym} 1100 -600 0 0 {name=N34[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {complement of the nmos} 1060 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l119 lab=sign1_held}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l120 lab=gate_qe_minus,gate_qe_plus,gate_qd_minus,gate_qd_plus}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l121 lab=i,ib,qb,q}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l122 lab=vdd}
C {devices/nmos4.sym} 1300 -600 0 0 {name=N35[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {passes the inverted phase with sign1 high} 1260 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l123 lab=sign1_held}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l124 lab=gate_qe_minus,gate_qe_plus,gate_qd_minus,gate_qd_plus}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l125 lab=ib,i,q,qb}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l126 lab=vss}
C {devices/pmos4.sym} 1500 -600 0 0 {name=N36[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=3"}
T {complement of the nmos} 1460 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l127 lab=sign1_held_bar}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l128 lab=gate_qe_minus,gate_qe_plus,gate_qd_minus,gate_qd_plus}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l129 lab=ib,i,q,qb}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l130 lab=vdd}
T {SUMMING LOADS} 0 -460 0 0 0.4 0.4 {}
C {devices/res.sym} 100 -350 0 0 {name=R1 value=\{950*rscale\} m=1}
T {0.41 V fully switched swing at tt} 140 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l132 lab=sum_d}
C {devices/res.sym} 300 -350 0 0 {name=R2 value=\{950*rscale\} m=1}
C {devices/lab_pin.sym} 300 -380 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l134 lab=sum_db}
C {devices/res.sym} 500 -350 0 0 {name=R3 value=\{950*rscale\} m=1}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l136 lab=sum_e}
C {devices/res.sym} 700 -350 0 0 {name=R4 value=\{950*rscale\} m=1}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l138 lab=sum_eb}
C {devices/capa.sym} 900 -350 0 0 {name=C1 value=\{38f*cscale\} m=1}
T {about 28 ps measured at ff with the pair drains and the output pole; a faster node gives larger steps} 940 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -380 0 0 {name=l139 lab=sum_d}
C {devices/lab_pin.sym} 900 -320 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1100 -350 0 0 {name=C2 value=\{38f*cscale\} m=1}
C {devices/lab_pin.sym} 1100 -380 0 0 {name=l141 lab=sum_db}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 1300 -350 0 0 {name=C3 value=\{38f*cscale\} m=1}
C {devices/lab_pin.sym} 1300 -380 0 0 {name=l143 lab=sum_e}
C {devices/lab_pin.sym} 1300 -320 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 1500 -350 0 0 {name=C4 value=\{38f*cscale\} m=1}
C {devices/lab_pin.sym} 1500 -380 0 0 {name=l145 lab=sum_eb}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l146 lab=vss}
C {devices/res.sym} 100 -200 0 0 {name=R5 value=\{2k*rscale\} m=1}
T {second pole of about 10 ps takes out the third harmonic that the summing node leaves} 140 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l147 lab=sum_d}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l148 lab=ckd}
C {devices/res.sym} 300 -200 0 0 {name=R6 value=\{2k*rscale\} m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l149 lab=sum_db}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l150 lab=ckdb}
C {devices/res.sym} 500 -200 0 0 {name=R7 value=\{2k*rscale\} m=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l151 lab=sum_e}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l152 lab=cke}
C {devices/res.sym} 700 -200 0 0 {name=R8 value=\{2k*rscale\} m=1}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l153 lab=sum_eb}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l154 lab=ckeb}
C {devices/capa.sym} 900 -200 0 0 {name=C5 value=\{4f*cscale\} m=1}
T {plus about 1 fF of ckbuf gates} 940 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l155 lab=ckd}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1100 -200 0 0 {name=C6 value=\{4f*cscale\} m=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l157 lab=ckdb}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 1300 -200 0 0 {name=C7 value=\{4f*cscale\} m=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l159 lab=cke}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 1500 -200 0 0 {name=C8 value=\{4f*cscale\} m=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l161 lab=ckeb}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l162 lab=vss}
T {WIRE LOADS} 0 -110 0 0 0.4 0.4 {}
C {devices/capa.sym} 100 -50 0 0 {name=C9[15:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l163 lab=tail_d[15:0]}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 200 -50 0 0 {name=C10[15:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l165 lab=tail_e[15:0]}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 300 -50 0 0 {name=C11[15:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l167 lab=therm_held[15:0]}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 400 -50 0 0 {name=C12[15:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l169 lab=therm_held_bar[15:0]}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 500 -50 0 0 {name=C13[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l171 lab=sign1_held,sign0_held,sign1_held_bar,sign0_held_bar}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 600 -50 0 0 {name=C14[7:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l173 lab=gate_qe_minus,gate_qe_plus,gate_qd_minus,gate_qd_plus,gate_ie_minus,gate_ie_plus,gate_id_minus,gate_id_plus}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 700 -50 0 0 {name=C15[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l175 lab=source_qe,source_ie,source_qd,source_id}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 800 -50 0 0 {name=C16[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l177 lab=sum_eb,sum_e,sum_db,sum_d}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 900 -50 0 0 {name=C17[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l179 lab=ckeb,cke,ckdb,ckd}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 1000 -50 0 0 {name=C18[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l181 lab=retime,ck2_bar}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 1100 -50 0 0 {name=C19[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l197 lab=master[17:0]}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 1200 -50 0 0 {name=C20[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l199 lab=master_up[17:0]}
C {devices/lab_pin.sym} 1200 -20 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 1300 -50 0 0 {name=C21[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l201 lab=master_down[17:0]}
C {devices/lab_pin.sym} 1300 -20 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1400 -50 0 0 {name=C22[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l203 lab=slave_up[17:0]}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 1500 -50 0 0 {name=C23[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l205 lab=slave_down[17:0]}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l206 lab=vss}
C {devices/pmos4.sym} 1600 -1450 0 0 {name=N37[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, holds the code while ck2 is low, so the mixers see a valid code before the word clock starts} 1560 -1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -1450 0 0 {name=l207 lab=sign1_held_bar,sign0_held_bar,therm_held_bar[15:0]}
C {devices/lab_pin.sym} 1620 -1480 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1620 -1420 0 0 {name=l209 lab=keep_up[17:0]}
C {devices/lab_pin.sym} 1620 -1450 0 0 {name=l210 lab=vdd}
C {devices/pmos4.sym} 1600 -1350 0 0 {name=N38[17:0] model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper on while ck2 is low} 1560 -1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -1350 0 0 {name=l211 lab=retime}
C {devices/lab_pin.sym} 1620 -1380 0 0 {name=l212 lab=keep_up[17:0]}
C {devices/lab_pin.sym} 1620 -1320 0 0 {name=l213 lab=sign1_held,sign0_held,therm_held[15:0]}
C {devices/lab_pin.sym} 1620 -1350 0 0 {name=l214 lab=vdd}
C {devices/nmos4.sym} 1800 -1450 0 0 {name=N39[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper on while ck2 is low} 1760 -1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -1450 0 0 {name=l215 lab=ck2_bar}
C {devices/lab_pin.sym} 1820 -1480 0 0 {name=l216 lab=sign1_held,sign0_held,therm_held[15:0]}
C {devices/lab_pin.sym} 1820 -1420 0 0 {name=l217 lab=keep_down[17:0]}
C {devices/lab_pin.sym} 1820 -1450 0 0 {name=l218 lab=vss}
C {devices/nmos4.sym} 1800 -1350 0 0 {name=N40[17:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper input} 1760 -1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -1350 0 0 {name=l219 lab=sign1_held_bar,sign0_held_bar,therm_held_bar[15:0]}
C {devices/lab_pin.sym} 1820 -1380 0 0 {name=l220 lab=keep_down[17:0]}
C {devices/lab_pin.sym} 1820 -1320 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1820 -1350 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 1600 -50 0 0 {name=C24[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=l223 lab=keep_up[17:0]}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1700 -50 0 0 {name=C25[17:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l225 lab=keep_down[17:0]}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l226 lab=vss}
