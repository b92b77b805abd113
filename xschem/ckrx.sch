v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {devices/opin.sym} 0 -320 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} 0 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=vss}
T {SELF-BIASED INPUT STAGE} 100 -160 0 0 0.3 0.3 {}
C {devices/capa.sym} 150 0 0 0 {name=C1 value=\{40f*cscale\} m=1}
T {AC coupling, well above the 1 fF gate load} 170 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 150 30 0 0 {name=l2 lab=coupled}
C {devices/res.sym} 350 -150 0 0 {name=R1 value=\{50k*rscale\} m=1}
T {sets the stage at its own trip point; with 40 fF the corner stays far below 8 GHz} 370 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l3 lab=coupled}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l4 lab=first}
C {devices/pmos4.sym} 300 -50 0 0 {name=N1 model=pmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {slvt for gain at a 0.33 V bias at ss} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l5 lab=coupled}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l7 lab=first}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 300 50 0 0 {name=N2 model=nmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {slvt for gain at a 0.33 V bias at ss} 340 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 50 0 0 {name=l9 lab=coupled}
C {devices/lab_pin.sym} 320 20 0 0 {name=l10 lab=first}
C {devices/lab_pin.sym} 320 80 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 50 0 0 {name=l12 lab=vss}
C {devices/pmos4.sym} 500 -50 0 0 {name=N3 model=pmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {same type and ratio as the input stage, so it switches at the same level} 540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l13 lab=first}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l15 lab=second}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l16 lab=vdd}
C {devices/nmos4.sym} 500 50 0 0 {name=N4 model=nmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {same type and ratio as the input stage, so it switches at the same level} 540 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 50 0 0 {name=l17 lab=first}
C {devices/lab_pin.sym} 520 20 0 0 {name=l18 lab=second}
C {devices/lab_pin.sym} 520 80 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 50 0 0 {name=l20 lab=vss}
T {SPLIT INTO TRUE AND COMPLEMENT} 700 -160 0 0 0.3 0.3 {}
T {The pass gate copies the inverter's delay on the true side, and the weak cross-coupled pair pulls the two crossings together.} 700 -130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 750 -50 0 0 {name=N5 model=pmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {drives the first chain stage, fanout four} 790 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 -50 0 0 {name=l21 lab=second}
C {devices/lab_pin.sym} 770 -80 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 770 -20 0 0 {name=l23 lab=split_inv}
C {devices/lab_pin.sym} 770 -50 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 750 50 0 0 {name=N6 model=nmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {drives the first chain stage, fanout four} 790 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 50 0 0 {name=l25 lab=second}
C {devices/lab_pin.sym} 770 20 0 0 {name=l26 lab=split_inv}
C {devices/lab_pin.sym} 770 80 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 770 50 0 0 {name=l28 lab=vss}
C {devices/pmos4.sym} 1000 -50 0 0 {name=N7 model=pmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {as wide as the inverter beside it, to match its delay} 1040 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l30 lab=second}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l31 lab=split_pass}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 1000 50 0 0 {name=N8 model=nmos_slvt w=0 l=20n m=1 extra="nfin=4"}
T {as wide as the inverter beside it, to match its delay} 1040 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 50 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l34 lab=split_pass}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l35 lab=second}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l36 lab=vss}
C {devices/pmos4.sym} 1250 -50 0 0 {name=N9 model=pmos_slvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin; two fins pull the duty off by 2 percent at ss} 1290 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1230 -50 0 0 {name=l37 lab=split_inv}
C {devices/lab_pin.sym} 1270 -80 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1270 -20 0 0 {name=l39 lab=split_pass}
C {devices/lab_pin.sym} 1270 -50 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 1250 50 0 0 {name=N10 model=nmos_slvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, weak keeper} 1290 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1230 50 0 0 {name=l41 lab=split_inv}
C {devices/lab_pin.sym} 1270 20 0 0 {name=l42 lab=split_pass}
C {devices/lab_pin.sym} 1270 80 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1270 50 0 0 {name=l44 lab=vss}
C {devices/pmos4.sym} 1500 -50 0 0 {name=N11 model=pmos_slvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, weak keeper} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l45 lab=split_pass}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l47 lab=split_inv}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l48 lab=vdd}
C {devices/nmos4.sym} 1500 50 0 0 {name=N12 model=nmos_slvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, weak keeper} 1540 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l49 lab=split_pass}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l50 lab=split_inv}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l52 lab=vss}
T {TRUE OUTPUT DRIVER} 100 240 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 150 350 0 0 {name=N13 model=pmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {taper of three from here on} 190 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 130 350 0 0 {name=l53 lab=split_pass}
C {devices/lab_pin.sym} 170 320 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 170 380 0 0 {name=l55 lab=out_drive1}
C {devices/lab_pin.sym} 170 350 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 150 450 0 0 {name=N14 model=nmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {taper of three from here on} 190 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 130 450 0 0 {name=l57 lab=split_pass}
C {devices/lab_pin.sym} 170 420 0 0 {name=l58 lab=out_drive1}
C {devices/lab_pin.sym} 170 480 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 170 450 0 0 {name=l60 lab=vss}
C {devices/pmos4.sym} 450 350 0 0 {name=N15 model=pmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {taper of three} 490 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 350 0 0 {name=l61 lab=out_drive1}
C {devices/lab_pin.sym} 470 320 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 470 380 0 0 {name=l63 lab=out_drive2}
C {devices/lab_pin.sym} 470 350 0 0 {name=l64 lab=vdd}
C {devices/nmos4.sym} 450 450 0 0 {name=N16 model=nmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {taper of three} 490 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 450 0 0 {name=l65 lab=out_drive1}
C {devices/lab_pin.sym} 470 420 0 0 {name=l66 lab=out_drive2}
C {devices/lab_pin.sym} 470 480 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 470 450 0 0 {name=l68 lab=vss}
C {devices/pmos4.sym} 750 350 0 0 {name=N17 model=pmos_lvt w=0 l=20n m=1 extra="nfin=80"}
T {80 against 72 sets the duty to within 1.5 percent at ss} 790 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 350 0 0 {name=l69 lab=out_drive2}
C {devices/lab_pin.sym} 770 320 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 770 380 0 0 {name=l71 lab=out_drive3}
C {devices/lab_pin.sym} 770 350 0 0 {name=l72 lab=vdd}
C {devices/nmos4.sym} 750 450 0 0 {name=N18 model=nmos_lvt w=0 l=20n m=1 extra="nfin=72"}
T {taper of three} 790 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 450 0 0 {name=l73 lab=out_drive2}
C {devices/lab_pin.sym} 770 420 0 0 {name=l74 lab=out_drive3}
C {devices/lab_pin.sym} 770 480 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 770 450 0 0 {name=l76 lab=vss}
C {devices/pmos4.sym} 1050 350 0 0 {name=N19 model=pmos_lvt w=0 l=20n m=1 extra="nfin=340"}
T {14 ps rising edge into 160 fF at ss} 1090 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 350 0 0 {name=l77 lab=out_drive3}
C {devices/lab_pin.sym} 1070 320 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1070 380 0 0 {name=l79 lab=out}
C {devices/lab_pin.sym} 1070 350 0 0 {name=l80 lab=vdd}
C {devices/nmos4.sym} 1050 450 0 0 {name=N20 model=nmos_lvt w=0 l=20n m=1 extra="nfin=260"}
T {14 ps falling edge into 160 fF at ss} 1090 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 450 0 0 {name=l81 lab=out_drive3}
C {devices/lab_pin.sym} 1070 420 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 1070 480 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1070 450 0 0 {name=l84 lab=vss}
T {COMPLEMENT OUTPUT DRIVER} 100 640 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 150 750 0 0 {name=N21 model=pmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {mirrors the true driver} 190 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 130 750 0 0 {name=l85 lab=split_inv}
C {devices/lab_pin.sym} 170 720 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 170 780 0 0 {name=l87 lab=outb_drive1}
C {devices/lab_pin.sym} 170 750 0 0 {name=l88 lab=vdd}
C {devices/nmos4.sym} 150 850 0 0 {name=N22 model=nmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {mirrors the true driver} 190 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 130 850 0 0 {name=l89 lab=split_inv}
C {devices/lab_pin.sym} 170 820 0 0 {name=l90 lab=outb_drive1}
C {devices/lab_pin.sym} 170 880 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 170 850 0 0 {name=l92 lab=vss}
C {devices/pmos4.sym} 450 750 0 0 {name=N23 model=pmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {mirrors the true driver} 490 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 750 0 0 {name=l93 lab=outb_drive1}
C {devices/lab_pin.sym} 470 720 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 470 780 0 0 {name=l95 lab=outb_drive2}
C {devices/lab_pin.sym} 470 750 0 0 {name=l96 lab=vdd}
C {devices/nmos4.sym} 450 850 0 0 {name=N24 model=nmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {mirrors the true driver} 490 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 850 0 0 {name=l97 lab=outb_drive1}
C {devices/lab_pin.sym} 470 820 0 0 {name=l98 lab=outb_drive2}
C {devices/lab_pin.sym} 470 880 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 470 850 0 0 {name=l100 lab=vss}
C {devices/pmos4.sym} 750 750 0 0 {name=N25 model=pmos_lvt w=0 l=20n m=1 extra="nfin=80"}
T {mirrors the true driver} 790 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 750 0 0 {name=l101 lab=outb_drive2}
C {devices/lab_pin.sym} 770 720 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 770 780 0 0 {name=l103 lab=outb_drive3}
C {devices/lab_pin.sym} 770 750 0 0 {name=l104 lab=vdd}
C {devices/nmos4.sym} 750 850 0 0 {name=N26 model=nmos_lvt w=0 l=20n m=1 extra="nfin=72"}
T {mirrors the true driver} 790 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 850 0 0 {name=l105 lab=outb_drive2}
C {devices/lab_pin.sym} 770 820 0 0 {name=l106 lab=outb_drive3}
C {devices/lab_pin.sym} 770 880 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 770 850 0 0 {name=l108 lab=vss}
C {devices/pmos4.sym} 1050 750 0 0 {name=N27 model=pmos_lvt w=0 l=20n m=1 extra="nfin=340"}
T {mirrors the true driver} 1090 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 750 0 0 {name=l109 lab=outb_drive3}
C {devices/lab_pin.sym} 1070 720 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1070 780 0 0 {name=l111 lab=outb}
C {devices/lab_pin.sym} 1070 750 0 0 {name=l112 lab=vdd}
C {devices/nmos4.sym} 1050 850 0 0 {name=N28 model=nmos_lvt w=0 l=20n m=1 extra="nfin=260"}
T {mirrors the true driver} 1090 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 850 0 0 {name=l113 lab=outb_drive3}
C {devices/lab_pin.sym} 1070 820 0 0 {name=l114 lab=outb}
C {devices/lab_pin.sym} 1070 880 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1070 850 0 0 {name=l116 lab=vss}
T {WIRE LOADS} 100 1040 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 1100 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l117 lab=coupled}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 200 1100 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l119 lab=first}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 300 1100 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l121 lab=second}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 400 1100 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l123 lab=split_inv}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 500 1100 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l125 lab=split_pass}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 600 1100 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l127 lab=out_drive1}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 700 1100 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l129 lab=out_drive2}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 800 1100 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l131 lab=out_drive3}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 900 1100 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l133 lab=outb_drive1}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 1000 1100 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l135 lab=outb_drive2}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1100 1100 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l137 lab=outb_drive3}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1200 1100 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l139 lab=out}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1300 1100 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l141 lab=outb}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l142 lab=vss}
