v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1500 0 0 {name=p1 lab=sin}
C {devices/ipin.sym} -400 -1450 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -1400 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -1350 0 0 {name=p4 lab=trim5}
C {devices/ipin.sym} -400 -1300 0 0 {name=p5 lab=trim4}
C {devices/ipin.sym} -400 -1250 0 0 {name=p6 lab=trim3}
C {devices/ipin.sym} -400 -1200 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -400 -1150 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -400 -1100 0 0 {name=p9 lab=trim0}
C {devices/opin.sym} -400 -1050 0 0 {name=p10 lab=q}
C {devices/opin.sym} -400 -1000 0 0 {name=p11 lab=qb}
C {devices/iopin.sym} -400 -950 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -900 0 0 {name=p13 lab=vss}
T {STRONGARM} 180 -1520 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 200 -1400 0 0 {name=N8 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {resets latch_sin well inside the low phase} 240 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 220 -1430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -1370 0 0 {name=l3 lab=latch_sin}
C {devices/lab_pin.sym} 220 -1400 0 0 {name=l4 lab=vdd}
C {devices/pmos4.sym} 400 -1400 0 0 {name=N6 model=pmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {regeneration, 0.1 of its mismatch reaches the input} 440 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l5 lab=latch_ref}
C {devices/lab_pin.sym} 420 -1430 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 -1370 0 0 {name=l7 lab=latch_sin}
C {devices/lab_pin.sym} 420 -1400 0 0 {name=l8 lab=vdd}
C {devices/pmos4.sym} 600 -1400 0 0 {name=N7 model=pmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {matched to N6} 640 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l9 lab=latch_sin}
C {devices/lab_pin.sym} 620 -1430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -1370 0 0 {name=l11 lab=latch_ref}
C {devices/lab_pin.sym} 620 -1400 0 0 {name=l12 lab=vdd}
C {devices/pmos4.sym} 800 -1400 0 0 {name=N9 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {matched to N8} 840 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 820 -1430 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 820 -1370 0 0 {name=l15 lab=latch_ref}
C {devices/lab_pin.sym} 820 -1400 0 0 {name=l16 lab=vdd}
C {devices/pmos4.sym} 200 -1250 0 0 {name=N10 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {recharges integrator_sin and the trim legs} 240 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -1250 0 0 {name=l17 lab=ck}
C {devices/lab_pin.sym} 220 -1280 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -1220 0 0 {name=l19 lab=integrator_sin}
C {devices/lab_pin.sym} 220 -1250 0 0 {name=l20 lab=vdd}
C {devices/nmos4.sym} 400 -1250 0 0 {name=N4 model=nmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {regeneration, 0.23 of its mismatch reaches the input} 440 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -1250 0 0 {name=l21 lab=latch_ref}
C {devices/lab_pin.sym} 420 -1280 0 0 {name=l22 lab=latch_sin}
C {devices/lab_pin.sym} 420 -1220 0 0 {name=l23 lab=integrator_sin}
C {devices/lab_pin.sym} 420 -1250 0 0 {name=l24 lab=vss}
C {devices/nmos4.sym} 600 -1250 0 0 {name=N5 model=nmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {matched to N4} 640 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -1250 0 0 {name=l25 lab=latch_sin}
C {devices/lab_pin.sym} 620 -1280 0 0 {name=l26 lab=latch_ref}
C {devices/lab_pin.sym} 620 -1220 0 0 {name=l27 lab=integrator_ref}
C {devices/lab_pin.sym} 620 -1250 0 0 {name=l28 lab=vss}
C {devices/pmos4.sym} 800 -1250 0 0 {name=N11 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {matched to N10} 840 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -1250 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 820 -1280 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 820 -1220 0 0 {name=l31 lab=integrator_ref}
C {devices/lab_pin.sym} 820 -1250 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 400 -1100 0 0 {name=N2 model=nmos_slvt w=0 l=20n m=1 extra="nfin=16"}
T {7.5 mV sigma, slvt for the 0.33 V common mode} 440 -1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l33 lab=sin}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l34 lab=integrator_sin}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l36 lab=vss}
C {devices/nmos4.sym} 600 -1100 0 0 {name=N3 model=nmos_slvt w=0 l=20n m=1 extra="nfin=16"}
T {matched to N2} 640 -1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l37 lab=vref}
C {devices/lab_pin.sym} 620 -1130 0 0 {name=l38 lab=integrator_ref}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l40 lab=vss}
C {devices/nmos4.sym} 500 -950 0 0 {name=N1 model=nmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {keeps tail under 0.1 V with both inputs and trim legs on} 540 -970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -950 0 0 {name=l41 lab=ck}
C {devices/lab_pin.sym} 520 -980 0 0 {name=l42 lab=tail}
C {devices/lab_pin.sym} 520 -920 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 -950 0 0 {name=l44 lab=vss}
T {OUTPUT LATCH} 1080 -1520 0 0 0.3 0.3 {}
T {Both latch nodes see only inverter and pull-up gates, so the load does not depend on the held state and the slicer shows no hysteresis.} 1080 -1600 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1100 -1400 0 0 {name=N12 model=pmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {drives one pull-down gate} 1140 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -1400 0 0 {name=l45 lab=latch_sin}
C {devices/lab_pin.sym} 1120 -1430 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1120 -1370 0 0 {name=l47 lab=pulse_sin}
C {devices/lab_pin.sym} 1120 -1400 0 0 {name=l48 lab=vdd}
C {devices/nmos4.sym} 1100 -1250 0 0 {name=N13 model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {drives one pull-down gate} 1140 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -1250 0 0 {name=l49 lab=latch_sin}
C {devices/lab_pin.sym} 1120 -1280 0 0 {name=l50 lab=pulse_sin}
C {devices/lab_pin.sym} 1120 -1220 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1120 -1250 0 0 {name=l52 lab=vss}
C {devices/pmos4.sym} 1300 -1400 0 0 {name=N14 model=pmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {matched to N12} 1340 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -1400 0 0 {name=l53 lab=latch_ref}
C {devices/lab_pin.sym} 1320 -1430 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1320 -1370 0 0 {name=l55 lab=pulse_ref}
C {devices/lab_pin.sym} 1320 -1400 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 1300 -1250 0 0 {name=N15 model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {matched to N13} 1340 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -1250 0 0 {name=l57 lab=latch_ref}
C {devices/lab_pin.sym} 1320 -1280 0 0 {name=l58 lab=pulse_ref}
C {devices/lab_pin.sym} 1320 -1220 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1320 -1250 0 0 {name=l60 lab=vss}
C {devices/pmos4.sym} 1500 -1400 0 0 {name=N16 model=pmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {sets q into 3 fF in one stage} 1540 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -1400 0 0 {name=l61 lab=latch_sin}
C {devices/lab_pin.sym} 1520 -1430 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1520 -1370 0 0 {name=l63 lab=q}
C {devices/lab_pin.sym} 1520 -1400 0 0 {name=l64 lab=vdd}
C {devices/nmos4.sym} 1500 -1250 0 0 {name=N17 model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {clears q into 3 fF} 1540 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -1250 0 0 {name=l65 lab=pulse_ref}
C {devices/lab_pin.sym} 1520 -1280 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 1520 -1220 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 -1250 0 0 {name=l68 lab=vss}
C {devices/pmos4.sym} 1700 -1400 0 0 {name=N18 model=pmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {matched to N16} 1740 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -1400 0 0 {name=l69 lab=latch_ref}
C {devices/lab_pin.sym} 1720 -1430 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1720 -1370 0 0 {name=l71 lab=qb}
C {devices/lab_pin.sym} 1720 -1400 0 0 {name=l72 lab=vdd}
C {devices/nmos4.sym} 1700 -1250 0 0 {name=N19 model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {matched to N17} 1740 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -1250 0 0 {name=l73 lab=pulse_sin}
C {devices/lab_pin.sym} 1720 -1280 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1720 -1220 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1720 -1250 0 0 {name=l76 lab=vss}
C {devices/pmos4.sym} 1900 -1400 0 0 {name=N20 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, weak against N17} 1940 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -1400 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 1920 -1430 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1920 -1370 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1920 -1400 0 0 {name=l80 lab=vdd}
C {devices/nmos4.sym} 1900 -1250 0 0 {name=N21 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, weak against N16} 1940 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -1250 0 0 {name=l81 lab=qb}
C {devices/lab_pin.sym} 1920 -1280 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 1920 -1220 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1920 -1250 0 0 {name=l84 lab=vss}
C {devices/pmos4.sym} 2100 -1400 0 0 {name=N22 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, weak against N19} 2140 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 2120 -1430 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2120 -1370 0 0 {name=l87 lab=qb}
C {devices/lab_pin.sym} 2120 -1400 0 0 {name=l88 lab=vdd}
C {devices/nmos4.sym} 2100 -1250 0 0 {name=N23 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, weak against N18} 2140 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 -1250 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 2120 -1280 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 2120 -1220 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 -1250 0 0 {name=l92 lab=vss}
T {TRIM COMPLEMENTS} 180 -820 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 200 -700 0 0 {name=N24 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l93 lab=trim0}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l95 lab=trim0_bar}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l96 lab=vdd}
C {devices/nmos4.sym} 200 -550 0 0 {name=N25 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l97 lab=trim0}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l98 lab=trim0_bar}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l100 lab=vss}
C {devices/pmos4.sym} 400 -700 0 0 {name=N26 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 440 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l101 lab=trim1}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l103 lab=trim1_bar}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l104 lab=vdd}
C {devices/nmos4.sym} 400 -550 0 0 {name=N27 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 440 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l105 lab=trim1}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l106 lab=trim1_bar}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l108 lab=vss}
C {devices/pmos4.sym} 600 -700 0 0 {name=N28 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l109 lab=trim2}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l111 lab=trim2_bar}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l112 lab=vdd}
C {devices/nmos4.sym} 600 -550 0 0 {name=N29 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l113 lab=trim2}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l114 lab=trim2_bar}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l116 lab=vss}
C {devices/pmos4.sym} 800 -700 0 0 {name=N30 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 840 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l117 lab=trim3}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l119 lab=trim3_bar}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l120 lab=vdd}
C {devices/nmos4.sym} 800 -550 0 0 {name=N31 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 840 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l121 lab=trim3}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l122 lab=trim3_bar}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l124 lab=vss}
C {devices/pmos4.sym} 1000 -700 0 0 {name=N32 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l125 lab=trim4}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l127 lab=trim4_bar}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l128 lab=vdd}
C {devices/nmos4.sym} 1000 -550 0 0 {name=N33 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -550 0 0 {name=l129 lab=trim4}
C {devices/lab_pin.sym} 1020 -580 0 0 {name=l130 lab=trim4_bar}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l132 lab=vss}
C {devices/pmos4.sym} 1200 -700 0 0 {name=N34 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1240 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l133 lab=trim5}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l135 lab=trim5_bar}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l136 lab=vdd}
C {devices/nmos4.sym} 1200 -550 0 0 {name=N35 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1240 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l137 lab=trim5}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l138 lab=trim5_bar}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l140 lab=vss}
T {RAISE DECODE} 180 -420 0 0 0.3 0.3 {}
T {Each leg switch has its own NOR gate so that no node is left floating between two off devices, which stops the operating point from converging.} 180 -460 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 200 -300 0 0 {name=N36 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l141 lab=trim0_bar}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l143 lab=raise_stack0}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l144 lab=vdd}
C {devices/pmos4.sym} 200 -150 0 0 {name=N37 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l145 lab=trim5_bar}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l146 lab=raise_stack0}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l147 lab=raise0}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l148 lab=vdd}
C {devices/nmos4.sym} 200 0 0 0 {name=N38 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l149 lab=trim0_bar}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l150 lab=raise0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l152 lab=vss}
C {devices/nmos4.sym} 400 0 0 0 {name=N39 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l153 lab=trim5_bar}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l154 lab=raise0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l156 lab=vss}
C {devices/pmos4.sym} 600 -300 0 0 {name=N40 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l157 lab=trim1_bar}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l159 lab=raise_stack1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l160 lab=vdd}
C {devices/pmos4.sym} 600 -150 0 0 {name=N41 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l161 lab=trim5_bar}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l162 lab=raise_stack1}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l163 lab=raise1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l164 lab=vdd}
C {devices/nmos4.sym} 600 0 0 0 {name=N42 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l165 lab=trim1_bar}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l166 lab=raise1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l168 lab=vss}
C {devices/nmos4.sym} 800 0 0 0 {name=N43 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l169 lab=trim5_bar}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l170 lab=raise1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l172 lab=vss}
C {devices/pmos4.sym} 1000 -300 0 0 {name=N44 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l173 lab=trim2_bar}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l175 lab=raise_stack2}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l176 lab=vdd}
C {devices/pmos4.sym} 1000 -150 0 0 {name=N45 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l177 lab=trim5_bar}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l178 lab=raise_stack2}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l179 lab=raise2}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l180 lab=vdd}
C {devices/nmos4.sym} 1000 0 0 0 {name=N46 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 0 0 0 {name=l181 lab=trim2_bar}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l182 lab=raise2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l184 lab=vss}
C {devices/nmos4.sym} 1200 0 0 0 {name=N47 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l185 lab=trim5_bar}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l186 lab=raise2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l188 lab=vss}
C {devices/pmos4.sym} 1400 -300 0 0 {name=N48 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1440 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l189 lab=trim3_bar}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l191 lab=raise_stack3}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l192 lab=vdd}
C {devices/pmos4.sym} 1400 -150 0 0 {name=N49 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1440 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l193 lab=trim5_bar}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l194 lab=raise_stack3}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l195 lab=raise3}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l196 lab=vdd}
C {devices/nmos4.sym} 1400 0 0 0 {name=N50 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l197 lab=trim3_bar}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l198 lab=raise3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l200 lab=vss}
C {devices/nmos4.sym} 1600 0 0 0 {name=N51 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l201 lab=trim5_bar}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l202 lab=raise3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l204 lab=vss}
C {devices/pmos4.sym} 1800 -300 0 0 {name=N52 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1840 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l205 lab=trim4_bar}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l207 lab=raise_stack4}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l208 lab=vdd}
C {devices/pmos4.sym} 1800 -150 0 0 {name=N53 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1840 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l209 lab=trim5_bar}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l210 lab=raise_stack4}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l211 lab=raise4}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l212 lab=vdd}
C {devices/nmos4.sym} 1800 0 0 0 {name=N54 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l213 lab=trim4_bar}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l214 lab=raise4}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l216 lab=vss}
C {devices/nmos4.sym} 2000 0 0 0 {name=N55 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 2040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l217 lab=trim5_bar}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l218 lab=raise4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l220 lab=vss}
T {LOWER DECODE} 180 180 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 200 300 0 0 {name=N56 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 300 0 0 {name=l221 lab=trim0}
C {devices/lab_pin.sym} 220 270 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l223 lab=lower_stack0}
C {devices/lab_pin.sym} 220 300 0 0 {name=l224 lab=vdd}
C {devices/pmos4.sym} 200 450 0 0 {name=N57 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 450 0 0 {name=l225 lab=trim5}
C {devices/lab_pin.sym} 220 420 0 0 {name=l226 lab=lower_stack0}
C {devices/lab_pin.sym} 220 480 0 0 {name=l227 lab=lower0}
C {devices/lab_pin.sym} 220 450 0 0 {name=l228 lab=vdd}
C {devices/nmos4.sym} 200 600 0 0 {name=N58 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 240 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 600 0 0 {name=l229 lab=trim0}
C {devices/lab_pin.sym} 220 570 0 0 {name=l230 lab=lower0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l232 lab=vss}
C {devices/nmos4.sym} 400 600 0 0 {name=N59 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 440 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 600 0 0 {name=l233 lab=trim5}
C {devices/lab_pin.sym} 420 570 0 0 {name=l234 lab=lower0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l236 lab=vss}
C {devices/pmos4.sym} 600 300 0 0 {name=N60 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 300 0 0 {name=l237 lab=trim1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l239 lab=lower_stack1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l240 lab=vdd}
C {devices/pmos4.sym} 600 450 0 0 {name=N61 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 450 0 0 {name=l241 lab=trim5}
C {devices/lab_pin.sym} 620 420 0 0 {name=l242 lab=lower_stack1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l243 lab=lower1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l244 lab=vdd}
C {devices/nmos4.sym} 600 600 0 0 {name=N62 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 640 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 600 0 0 {name=l245 lab=trim1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l246 lab=lower1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l248 lab=vss}
C {devices/nmos4.sym} 800 600 0 0 {name=N63 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 840 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 600 0 0 {name=l249 lab=trim5}
C {devices/lab_pin.sym} 820 570 0 0 {name=l250 lab=lower1}
C {devices/lab_pin.sym} 820 630 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l252 lab=vss}
C {devices/pmos4.sym} 1000 300 0 0 {name=N64 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 300 0 0 {name=l253 lab=trim2}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l255 lab=lower_stack2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l256 lab=vdd}
C {devices/pmos4.sym} 1000 450 0 0 {name=N65 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 450 0 0 {name=l257 lab=trim5}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l258 lab=lower_stack2}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l259 lab=lower2}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l260 lab=vdd}
C {devices/nmos4.sym} 1000 600 0 0 {name=N66 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 600 0 0 {name=l261 lab=trim2}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l262 lab=lower2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l264 lab=vss}
C {devices/nmos4.sym} 1200 600 0 0 {name=N67 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1240 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l265 lab=trim5}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l266 lab=lower2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l268 lab=vss}
C {devices/pmos4.sym} 1400 300 0 0 {name=N68 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l269 lab=trim3}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l271 lab=lower_stack3}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l272 lab=vdd}
C {devices/pmos4.sym} 1400 450 0 0 {name=N69 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l273 lab=trim5}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l274 lab=lower_stack3}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l275 lab=lower3}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l276 lab=vdd}
C {devices/nmos4.sym} 1400 600 0 0 {name=N70 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1440 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l277 lab=trim3}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l278 lab=lower3}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l280 lab=vss}
C {devices/nmos4.sym} 1600 600 0 0 {name=N71 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1640 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l281 lab=trim5}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l282 lab=lower3}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l284 lab=vss}
C {devices/pmos4.sym} 1800 300 0 0 {name=N72 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l285 lab=trim4}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l287 lab=lower_stack4}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l288 lab=vdd}
C {devices/pmos4.sym} 1800 450 0 0 {name=N73 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1840 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l289 lab=trim5}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l290 lab=lower_stack4}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l291 lab=lower4}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l292 lab=vdd}
C {devices/nmos4.sym} 1800 600 0 0 {name=N74 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 1840 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l293 lab=trim4}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l294 lab=lower4}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l296 lab=vss}
C {devices/nmos4.sym} 2000 600 0 0 {name=N75 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static} 2040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l297 lab=trim5}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l298 lab=lower4}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l300 lab=vss}
T {RAISE LEGS} 2380 -420 0 0 0.3 0.3 {}
T {Legs bleed integrator_ref into the tail while ck is high, which raises the threshold. At code 32 every leg on both sides is off and the two sides are identical.} 2380 -460 0 0 0.2 0.2 {}
C {devices/res.sym} 2400 -300 0 0 {name=R1 value=\{100k*rscale\} m=1}
T {1 LSB} 2420 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l301 lab=integrator_ref}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l302 lab=raise_leg0}
C {devices/nmos4.sym} 2400 -150 0 0 {name=N76 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {half the share of the wider legs} 2440 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l303 lab=raise0}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=l304 lab=raise_leg0}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l305 lab=tail}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l306 lab=vss}
C {devices/res.sym} 2600 -300 0 0 {name=R2 value=\{50k*rscale\} m=1}
T {2 LSB} 2620 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l307 lab=integrator_ref}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l308 lab=raise_leg1}
C {devices/nmos4.sym} 2600 -150 0 0 {name=N77 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {same share of its leg as N78 to N80} 2640 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l309 lab=raise1}
C {devices/lab_pin.sym} 2620 -180 0 0 {name=l310 lab=raise_leg1}
C {devices/lab_pin.sym} 2620 -120 0 0 {name=l311 lab=tail}
C {devices/lab_pin.sym} 2620 -150 0 0 {name=l312 lab=vss}
C {devices/res.sym} 2800 -300 0 0 {name=R3 value=\{25k*rscale\} m=1}
T {4 LSB} 2820 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 -330 0 0 {name=l313 lab=integrator_ref}
C {devices/lab_pin.sym} 2800 -270 0 0 {name=l314 lab=raise_leg2}
C {devices/nmos4.sym} 2800 -150 0 0 {name=N78 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {scaled with its leg} 2840 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l315 lab=raise2}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l316 lab=raise_leg2}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l317 lab=tail}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=l318 lab=vss}
C {devices/res.sym} 3000 -300 0 0 {name=R4 value=\{12.5k*rscale\} m=1}
T {8 LSB} 3020 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l319 lab=integrator_ref}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l320 lab=raise_leg3}
C {devices/nmos4.sym} 3000 -150 0 0 {name=N79 model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {scaled with its leg} 3040 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l321 lab=raise3}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l322 lab=raise_leg3}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=l323 lab=tail}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l324 lab=vss}
C {devices/res.sym} 3200 -300 0 0 {name=R5 value=\{6.25k*rscale\} m=1}
T {16 LSB} 3220 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 -330 0 0 {name=l325 lab=integrator_ref}
C {devices/lab_pin.sym} 3200 -270 0 0 {name=l326 lab=raise_leg4}
C {devices/nmos4.sym} 3200 -150 0 0 {name=N80 model=nmos_rvt w=0 l=20n m=1 extra="nfin=8"}
T {scaled with its leg} 3240 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l327 lab=raise4}
C {devices/lab_pin.sym} 3220 -180 0 0 {name=l328 lab=raise_leg4}
C {devices/lab_pin.sym} 3220 -120 0 0 {name=l329 lab=tail}
C {devices/lab_pin.sym} 3220 -150 0 0 {name=l330 lab=vss}
C {devices/res.sym} 3400 -300 0 0 {name=R6 value=\{100k*rscale\} m=1}
T {dummy for R12, so both sides carry the same off legs} 3420 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=l331 lab=integrator_ref}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=l332 lab=raise_leg_dummy}
C {devices/nmos4.sym} 3400 -150 0 0 {name=N81 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {never on, matches N87} 3440 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 -150 0 0 {name=l333 lab=vss}
C {devices/lab_pin.sym} 3420 -180 0 0 {name=l334 lab=raise_leg_dummy}
C {devices/lab_pin.sym} 3420 -120 0 0 {name=l335 lab=tail}
C {devices/lab_pin.sym} 3420 -150 0 0 {name=l336 lab=vss}
T {LOWER LEGS} 2380 30 0 0 0.3 0.3 {}
T {Codes 0 to 31 need 32 - code units on the sin side, so R12 adds one unit whenever trim5 is low.} 2380 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 2400 150 0 0 {name=R7 value=\{100k*rscale\} m=1}
T {1 LSB} 2420 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 120 0 0 {name=l337 lab=integrator_sin}
C {devices/lab_pin.sym} 2400 180 0 0 {name=l338 lab=lower_leg0}
C {devices/nmos4.sym} 2400 300 0 0 {name=N82 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {matched to N76} 2440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l339 lab=lower0}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l340 lab=lower_leg0}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l341 lab=tail}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l342 lab=vss}
C {devices/res.sym} 2600 150 0 0 {name=R8 value=\{50k*rscale\} m=1}
T {2 LSB} 2620 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 120 0 0 {name=l343 lab=integrator_sin}
C {devices/lab_pin.sym} 2600 180 0 0 {name=l344 lab=lower_leg1}
C {devices/nmos4.sym} 2600 300 0 0 {name=N83 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {matched to N77} 2640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l345 lab=lower1}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l346 lab=lower_leg1}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l347 lab=tail}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l348 lab=vss}
C {devices/res.sym} 2800 150 0 0 {name=R9 value=\{25k*rscale\} m=1}
T {4 LSB} 2820 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 120 0 0 {name=l349 lab=integrator_sin}
C {devices/lab_pin.sym} 2800 180 0 0 {name=l350 lab=lower_leg2}
C {devices/nmos4.sym} 2800 300 0 0 {name=N84 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {matched to N78} 2840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l351 lab=lower2}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l352 lab=lower_leg2}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l353 lab=tail}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l354 lab=vss}
C {devices/res.sym} 3000 150 0 0 {name=R10 value=\{12.5k*rscale\} m=1}
T {8 LSB} 3020 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 120 0 0 {name=l355 lab=integrator_sin}
C {devices/lab_pin.sym} 3000 180 0 0 {name=l356 lab=lower_leg3}
C {devices/nmos4.sym} 3000 300 0 0 {name=N85 model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {matched to N79} 3040 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l357 lab=lower3}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l358 lab=lower_leg3}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l359 lab=tail}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l360 lab=vss}
C {devices/res.sym} 3200 150 0 0 {name=R11 value=\{6.25k*rscale\} m=1}
T {16 LSB} 3220 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 120 0 0 {name=l361 lab=integrator_sin}
C {devices/lab_pin.sym} 3200 180 0 0 {name=l362 lab=lower_leg4}
C {devices/nmos4.sym} 3200 300 0 0 {name=N86 model=nmos_rvt w=0 l=20n m=1 extra="nfin=8"}
T {matched to N80} 3240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l363 lab=lower4}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l364 lab=lower_leg4}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l365 lab=tail}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l366 lab=vss}
C {devices/res.sym} 3400 150 0 0 {name=R12 value=\{100k*rscale\} m=1}
T {1 LSB} 3420 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 120 0 0 {name=l367 lab=integrator_sin}
C {devices/lab_pin.sym} 3400 180 0 0 {name=l368 lab=lower_leg_fixed}
C {devices/nmos4.sym} 3400 300 0 0 {name=N87 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {matched to N76} 3440 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l369 lab=trim5_bar}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l370 lab=lower_leg_fixed}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l371 lab=tail}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l372 lab=vss}
T {WIRE LOAD} 180 820 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 900 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l373 lab=tail}
C {devices/lab_pin.sym} 200 930 0 0 {name=l374 lab=vss}
C {devices/capa.sym} 300 900 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l375 lab=integrator_sin}
C {devices/lab_pin.sym} 300 930 0 0 {name=l376 lab=vss}
C {devices/capa.sym} 400 900 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l377 lab=integrator_ref}
C {devices/lab_pin.sym} 400 930 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 500 900 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=l379 lab=latch_sin}
C {devices/lab_pin.sym} 500 930 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 600 900 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l381 lab=latch_ref}
C {devices/lab_pin.sym} 600 930 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 700 900 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l383 lab=pulse_sin}
C {devices/lab_pin.sym} 700 930 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 800 900 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l385 lab=pulse_ref}
C {devices/lab_pin.sym} 800 930 0 0 {name=l386 lab=vss}
C {devices/capa.sym} 900 900 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l387 lab=q}
C {devices/lab_pin.sym} 900 930 0 0 {name=l388 lab=vss}
C {devices/capa.sym} 1000 900 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l389 lab=qb}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l390 lab=vss}
C {devices/capa.sym} 1100 900 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l391 lab=trim0_bar}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l392 lab=vss}
C {devices/capa.sym} 1200 900 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l393 lab=trim1_bar}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 1300 900 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l395 lab=trim2_bar}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l396 lab=vss}
C {devices/capa.sym} 1400 900 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l397 lab=trim3_bar}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l398 lab=vss}
C {devices/capa.sym} 1500 900 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l399 lab=trim4_bar}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 1600 900 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l401 lab=trim5_bar}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l402 lab=vss}
C {devices/capa.sym} 1700 900 0 0 {name=C16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l403 lab=raise0}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l404 lab=vss}
C {devices/capa.sym} 1800 900 0 0 {name=C17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l405 lab=raise1}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l406 lab=vss}
C {devices/capa.sym} 1900 900 0 0 {name=C18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l407 lab=raise2}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l408 lab=vss}
C {devices/capa.sym} 2000 900 0 0 {name=C19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l409 lab=raise3}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l410 lab=vss}
C {devices/capa.sym} 2100 900 0 0 {name=C20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l411 lab=raise4}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 2200 900 0 0 {name=C21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l413 lab=lower0}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l414 lab=vss}
C {devices/capa.sym} 2300 900 0 0 {name=C22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l415 lab=lower1}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l416 lab=vss}
C {devices/capa.sym} 2400 900 0 0 {name=C23 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l417 lab=lower2}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l418 lab=vss}
C {devices/capa.sym} 2500 900 0 0 {name=C24 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2500 870 0 0 {name=l419 lab=lower3}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l420 lab=vss}
C {devices/capa.sym} 2600 900 0 0 {name=C25 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l421 lab=lower4}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l422 lab=vss}
C {devices/capa.sym} 200 1100 0 0 {name=C26 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l423 lab=raise_stack0}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l424 lab=vss}
C {devices/capa.sym} 300 1100 0 0 {name=C27 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l425 lab=raise_stack1}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l426 lab=vss}
C {devices/capa.sym} 400 1100 0 0 {name=C28 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l427 lab=raise_stack2}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l428 lab=vss}
C {devices/capa.sym} 500 1100 0 0 {name=C29 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l429 lab=raise_stack3}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l430 lab=vss}
C {devices/capa.sym} 600 1100 0 0 {name=C30 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l431 lab=raise_stack4}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l432 lab=vss}
C {devices/capa.sym} 700 1100 0 0 {name=C31 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l433 lab=lower_stack0}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l434 lab=vss}
C {devices/capa.sym} 800 1100 0 0 {name=C32 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l435 lab=lower_stack1}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l436 lab=vss}
C {devices/capa.sym} 900 1100 0 0 {name=C33 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l437 lab=lower_stack2}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l438 lab=vss}
C {devices/capa.sym} 1000 1100 0 0 {name=C34 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l439 lab=lower_stack3}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l440 lab=vss}
C {devices/capa.sym} 1100 1100 0 0 {name=C35 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l441 lab=lower_stack4}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l442 lab=vss}
C {devices/capa.sym} 1200 1100 0 0 {name=C36 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l443 lab=raise_leg0}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l444 lab=vss}
C {devices/capa.sym} 1300 1100 0 0 {name=C37 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l445 lab=raise_leg1}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l446 lab=vss}
C {devices/capa.sym} 1400 1100 0 0 {name=C38 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l447 lab=raise_leg2}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l448 lab=vss}
C {devices/capa.sym} 1500 1100 0 0 {name=C39 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l449 lab=raise_leg3}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l450 lab=vss}
C {devices/capa.sym} 1600 1100 0 0 {name=C40 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l451 lab=raise_leg4}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l452 lab=vss}
C {devices/capa.sym} 1700 1100 0 0 {name=C41 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l453 lab=raise_leg_dummy}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 1800 1100 0 0 {name=C42 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l455 lab=lower_leg0}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 1900 1100 0 0 {name=C43 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l457 lab=lower_leg1}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 2000 1100 0 0 {name=C44 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l459 lab=lower_leg2}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l460 lab=vss}
C {devices/capa.sym} 2100 1100 0 0 {name=C45 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l461 lab=lower_leg3}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l462 lab=vss}
C {devices/capa.sym} 2200 1100 0 0 {name=C46 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l463 lab=lower_leg4}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l464 lab=vss}
C {devices/capa.sym} 2300 1100 0 0 {name=C47 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2300 1070 0 0 {name=l465 lab=lower_leg_fixed}
C {devices/lab_pin.sym} 2300 1130 0 0 {name=l466 lab=vss}
