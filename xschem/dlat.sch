v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=ck}
C {devices/opin.sym} 0 -220 0 0 {name=p3 lab=q}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=vss}
T {LOCAL CLOCK} 200 0 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 300 100 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives one pass gate and one clocked inverter} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 320 100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l4 lab=ckb}
C {devices/nmos4.sym} 600 100 0 0 {name=N2 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {equal fins, the kit's p and n are matched} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 620 100 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 620 70 0 0 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l8 lab=vss}
T {STORE, OPEN WHILE CK HIGH} 200 250 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 300 350 0 0 {name=N3 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, the input sees only this pass gate} 340 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 350 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 320 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l11 lab=store}
C {devices/lab_pin.sym} 320 380 0 0 {name=l12 lab=d}
C {devices/pmos4.sym} 600 350 0 0 {name=N4 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {same as its nmos, so both levels pass} 640 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 350 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 620 350 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 620 380 0 0 {name=l16 lab=store}
C {devices/pmos4.sym} 900 350 0 0 {name=N5 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {drives the keeper and the output inverter} 940 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 350 0 0 {name=l17 lab=store}
C {devices/lab_pin.sym} 920 350 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 920 320 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 380 0 0 {name=l20 lab=store_b}
C {devices/nmos4.sym} 1200 350 0 0 {name=N6 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {equal fins, the kit's p and n are matched} 1240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l21 lab=store}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l23 lab=store_b}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1500 350 0 0 {name=N7 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, on while ck low} 1540 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l25 lab=store_b}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l28 lab=keep_up}
C {devices/pmos4.sym} 1800 350 0 0 {name=N8 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper clock switch, minimum} 1840 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l31 lab=keep_up}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l32 lab=store}
C {devices/nmos4.sym} 2100 350 0 0 {name=N9 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper clock switch, minimum} 2140 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l35 lab=store}
C {devices/lab_pin.sym} 2120 380 0 0 {name=l36 lab=keep_down}
C {devices/nmos4.sym} 2400 350 0 0 {name=N10 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {keeper, minimum, only holds the node} 2440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l37 lab=store_b}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l39 lab=keep_down}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l40 lab=vss}
C {devices/pmos4.sym} 2700 350 0 0 {name=N11 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two fins for one flop input and wire at 8 GHz at ss} 2740 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l41 lab=store_b}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l44 lab=q}
C {devices/nmos4.sym} 3000 350 0 0 {name=N12 model=nmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins, the kit's p and n are matched} 3040 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 350 0 0 {name=l45 lab=store_b}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 3020 380 0 0 {name=l48 lab=vss}
T {WIRE LOADS} 200 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 600 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l49 lab=ckb}
C {devices/lab_pin.sym} 300 630 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l51 lab=store}
C {devices/lab_pin.sym} 400 630 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 500 600 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l53 lab=store_b}
C {devices/lab_pin.sym} 500 630 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l55 lab=keep_up}
C {devices/lab_pin.sym} 600 630 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 700 600 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 570 0 0 {name=l57 lab=keep_down}
C {devices/lab_pin.sym} 700 630 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 800 600 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l59 lab=q}
C {devices/lab_pin.sym} 800 630 0 0 {name=l60 lab=vss}
