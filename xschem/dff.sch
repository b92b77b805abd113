v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -340 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=ck}
C {devices/opin.sym} 0 -260 0 0 {name=p3 lab=q}
C {devices/opin.sym} 0 -220 0 0 {name=p4 lab=qn}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p6 lab=vss}
T {LOCAL CLOCK} 200 0 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 300 100 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {drives two pass gates and two clocked inverters} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 320 100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l4 lab=ckb}
C {devices/nmos4.sym} 600 100 0 0 {name=N2 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins, the kit's p and n are matched} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 620 100 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 620 70 0 0 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l8 lab=vss}
T {MASTER, OPEN WHILE CK LOW} 200 250 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 300 350 0 0 {name=N3 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, the input sees only this pass gate} 340 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 350 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 320 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l11 lab=master}
C {devices/lab_pin.sym} 320 380 0 0 {name=l12 lab=d}
C {devices/pmos4.sym} 600 350 0 0 {name=N4 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {same as its nmos, so both levels pass} 640 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 350 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 620 350 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 620 380 0 0 {name=l16 lab=master}
C {devices/pmos4.sym} 900 350 0 0 {name=N5 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives the slave pass gate and the keeper} 940 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 350 0 0 {name=l17 lab=master}
C {devices/lab_pin.sym} 920 350 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 920 320 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 380 0 0 {name=l20 lab=master_b}
C {devices/nmos4.sym} 1200 350 0 0 {name=N6 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {equal fins, the kit's p and n are matched} 1240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l21 lab=master}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l23 lab=master_b}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1500 350 0 0 {name=N7 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, on while ck high} 1540 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l25 lab=master_b}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l28 lab=master_keep_up}
C {devices/pmos4.sym} 1800 350 0 0 {name=N8 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper clock switch, minimum} 1840 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l29 lab=ckb}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l31 lab=master_keep_up}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l32 lab=master}
C {devices/nmos4.sym} 2100 350 0 0 {name=N9 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper clock switch, minimum} 2140 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l35 lab=master}
C {devices/lab_pin.sym} 2120 380 0 0 {name=l36 lab=master_keep_down}
C {devices/nmos4.sym} 2400 350 0 0 {name=N10 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, minimum, only holds the node} 2440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l37 lab=master_b}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l39 lab=master_keep_down}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l40 lab=vss}
T {SLAVE, OPEN WHILE CK HIGH} 200 500 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 300 600 0 0 {name=N11 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, loaded only by the q inverter} 340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 600 0 0 {name=l41 lab=ck}
C {devices/lab_pin.sym} 320 600 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 320 570 0 0 {name=l43 lab=slave}
C {devices/lab_pin.sym} 320 630 0 0 {name=l44 lab=master_b}
C {devices/pmos4.sym} 600 600 0 0 {name=N12 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {same as its nmos, so both levels pass} 640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 lab=ckb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 570 0 0 {name=l47 lab=master_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l48 lab=slave}
C {devices/pmos4.sym} 900 600 0 0 {name=N13 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two fins for a fanout of about four at 8 GHz at ss} 940 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 600 0 0 {name=l49 lab=slave}
C {devices/lab_pin.sym} 920 600 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 920 570 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 920 630 0 0 {name=l52 lab=q}
C {devices/nmos4.sym} 1200 600 0 0 {name=N14 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins, the kit's p and n are matched} 1240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l53 lab=slave}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l55 lab=q}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 1500 600 0 0 {name=N15 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, on while ck low} 1540 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l60 lab=slave_keep_up}
C {devices/pmos4.sym} 1800 600 0 0 {name=N16 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper clock switch, minimum} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l63 lab=slave_keep_up}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l64 lab=slave}
C {devices/nmos4.sym} 2100 600 0 0 {name=N17 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper clock switch, minimum} 2140 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l65 lab=ckb}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l67 lab=slave}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l68 lab=slave_keep_down}
C {devices/nmos4.sym} 2400 600 0 0 {name=N18 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, minimum, only holds the node} 2440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l71 lab=slave_keep_down}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 2700 600 0 0 {name=N19 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {complement for the vote gates and the launch flops} 2740 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l76 lab=qn}
C {devices/nmos4.sym} 3000 600 0 0 {name=N20 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins, the kit's p and n are matched} 3040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l79 lab=qn}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l80 lab=vss}
T {WIRE LOADS} 200 750 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 850 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 820 0 0 {name=l81 lab=ckb}
C {devices/lab_pin.sym} 300 880 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 400 850 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 820 0 0 {name=l83 lab=master}
C {devices/lab_pin.sym} 400 880 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 500 850 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 820 0 0 {name=l85 lab=master_b}
C {devices/lab_pin.sym} 500 880 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 600 850 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 820 0 0 {name=l87 lab=master_keep_up}
C {devices/lab_pin.sym} 600 880 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 700 850 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 820 0 0 {name=l89 lab=master_keep_down}
C {devices/lab_pin.sym} 700 880 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 800 850 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 820 0 0 {name=l91 lab=slave}
C {devices/lab_pin.sym} 800 880 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 900 850 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 820 0 0 {name=l93 lab=slave_keep_up}
C {devices/lab_pin.sym} 900 880 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 1000 850 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 820 0 0 {name=l95 lab=slave_keep_down}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 1100 850 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 1200 850 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l99 lab=qn}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l100 lab=vss}
