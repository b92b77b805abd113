v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=dn}
C {devices/ipin.sym} 0 -560 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=dn1}
C {devices/ipin.sym} 0 -480 0 0 {name=p4 lab=ck}
C {devices/opin.sym} 0 -440 0 0 {name=p5 lab=late}
C {devices/opin.sym} 0 -400 0 0 {name=p6 lab=early}
C {devices/iopin.sym} 0 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -320 0 0 {name=p8 lab=vss}
T {RETIME TO ONE EDGE} 200 -260 0 0 0.3 0.3 {}
C {kit/DHLx1_ASAP7_75t_R.sym} 300 -100 0 0 {name=x1}
T {closes on the falling edge while dn is still valid, then holds it past the next rising edge} 220 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l3 lab=ck}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l4 lab=dn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l5 lab=dn_held}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 600 -100 0 0 {name=x2}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l8 lab=ck}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l9 lab=dn_held}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 lab=dn_n}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 900 -100 0 0 {name=x3}
T {en is launched on this same edge, so its hold rests on the slicer's clock-to-q} 820 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l15 lab=en_n}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1200 -100 0 0 {name=x4}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l19 lab=dn1}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l20 lab=dn1_n}
T {TRUE POLARITIES} 200 220 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 300 300 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives one NOR3 input} 340 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=dn_n}
C {devices/lab_pin.sym} 320 270 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 lab=dn_retimed}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 300 400 0 0 {name=N2 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins, the kit's p and n are matched} 340 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 400 0 0 {name=l25 lab=dn_n}
C {devices/lab_pin.sym} 320 370 0 0 {name=l26 lab=dn_retimed}
C {devices/lab_pin.sym} 320 430 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l28 lab=vss}
C {devices/pmos4.sym} 600 300 0 0 {name=N3 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives one NOR3 input} 640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 300 0 0 {name=l29 lab=dn1_n}
C {devices/lab_pin.sym} 620 270 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=dn1_retimed}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 600 400 0 0 {name=N4 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins, the kit's p and n are matched} 640 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 400 0 0 {name=l33 lab=dn1_n}
C {devices/lab_pin.sym} 620 370 0 0 {name=l34 lab=dn1_retimed}
C {devices/lab_pin.sym} 620 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l36 lab=vss}
T {LATE = NOT DN AND EN AND DN1} 860 180 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 900 250 0 0 {name=N5 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {three in series, so three fins each} 940 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 250 0 0 {name=l37 lab=dn_retimed}
C {devices/lab_pin.sym} 920 220 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=late_pull1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=vdd}
C {devices/pmos4.sym} 900 350 0 0 {name=N6 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {three in series, so three fins each} 940 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 350 0 0 {name=l41 lab=en_n}
C {devices/lab_pin.sym} 920 320 0 0 {name=l42 lab=late_pull1}
C {devices/lab_pin.sym} 920 380 0 0 {name=l43 lab=late_pull2}
C {devices/lab_pin.sym} 920 350 0 0 {name=l44 lab=vdd}
C {devices/pmos4.sym} 900 450 0 0 {name=N7 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {three in series, so three fins each} 940 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 450 0 0 {name=l45 lab=dn1_n}
C {devices/lab_pin.sym} 920 420 0 0 {name=l46 lab=late_pull2}
C {devices/lab_pin.sym} 920 480 0 0 {name=l47 lab=late}
C {devices/lab_pin.sym} 920 450 0 0 {name=l48 lab=vdd}
C {devices/nmos4.sym} 1100 300 0 0 {name=N8 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin pulls the light deserialiser load down} 1140 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l49 lab=dn_retimed}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l50 lab=late}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l52 lab=vss}
C {devices/nmos4.sym} 1100 400 0 0 {name=N9 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin pulls the light deserialiser load down} 1140 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l53 lab=en_n}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l54 lab=late}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l56 lab=vss}
C {devices/nmos4.sym} 1100 500 0 0 {name=N10 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin pulls the light deserialiser load down} 1140 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l57 lab=dn1_n}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l58 lab=late}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l60 lab=vss}
T {EARLY = DN AND EN AND NOT DN1} 1360 180 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1400 250 0 0 {name=N11 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {three in series, so three fins each} 1440 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l61 lab=dn_n}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l63 lab=early_pull1}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l64 lab=vdd}
C {devices/pmos4.sym} 1400 350 0 0 {name=N12 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {three in series, so three fins each} 1440 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l65 lab=en_n}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l66 lab=early_pull1}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l67 lab=early_pull2}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l68 lab=vdd}
C {devices/pmos4.sym} 1400 450 0 0 {name=N13 model=pmos_rvt w=0 l=20n m=1 extra="nfin=3"}
T {three in series, so three fins each} 1440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l69 lab=dn1_retimed}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l70 lab=early_pull2}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l71 lab=early}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l72 lab=vdd}
C {devices/nmos4.sym} 1600 300 0 0 {name=N14 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin pulls the light deserialiser load down} 1640 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l73 lab=dn_n}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l74 lab=early}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l76 lab=vss}
C {devices/nmos4.sym} 1600 400 0 0 {name=N15 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin pulls the light deserialiser load down} 1640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l77 lab=en_n}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l78 lab=early}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l80 lab=vss}
C {devices/nmos4.sym} 1600 500 0 0 {name=N16 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin pulls the light deserialiser load down} 1640 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l81 lab=dn1_retimed}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l82 lab=early}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l84 lab=vss}
T {WIRE LOADS} 100 620 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 700 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l85 lab=dn_held}
C {devices/lab_pin.sym} 100 730 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 200 700 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l87 lab=dn_n}
C {devices/lab_pin.sym} 200 730 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 300 700 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l89 lab=en_n}
C {devices/lab_pin.sym} 300 730 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 400 700 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l91 lab=dn1_n}
C {devices/lab_pin.sym} 400 730 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 500 700 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l93 lab=dn_retimed}
C {devices/lab_pin.sym} 500 730 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l95 lab=dn1_retimed}
C {devices/lab_pin.sym} 600 730 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 700 700 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l97 lab=late_pull1}
C {devices/lab_pin.sym} 700 730 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 800 700 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l99 lab=late_pull2}
C {devices/lab_pin.sym} 800 730 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 900 700 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 670 0 0 {name=l101 lab=late}
C {devices/lab_pin.sym} 900 730 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1000 700 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l103 lab=early_pull1}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1100 700 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l105 lab=early_pull2}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1200 700 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l107 lab=early}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l108 lab=vss}
