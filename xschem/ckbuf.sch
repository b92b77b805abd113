v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=ckd}
C {devices/ipin.sym} 0 -580 0 0 {name=p2 lab=ckdb}
C {devices/ipin.sym} 0 -560 0 0 {name=p3 lab=cke}
C {devices/ipin.sym} 0 -540 0 0 {name=p4 lab=ckeb}
C {devices/opin.sym} 1600 -600 0 0 {name=p5 lab=clkd0}
C {devices/opin.sym} 1600 -580 0 0 {name=p6 lab=clke0}
C {devices/opin.sym} 1600 -560 0 0 {name=p7 lab=clkd1}
C {devices/opin.sym} 1600 -540 0 0 {name=p8 lab=clke1}
C {devices/opin.sym} 1600 -520 0 0 {name=p9 lab=dclkd0}
C {devices/opin.sym} 1600 -500 0 0 {name=p10 lab=dclke0}
C {devices/opin.sym} 1600 -480 0 0 {name=p11 lab=dclkd1}
C {devices/opin.sym} 1600 -460 0 0 {name=p12 lab=dclke1}
C {devices/iopin.sym} 0 -700 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 0 -680 0 0 {name=p14 lab=vss}
T {index 1..0 is E, D for the two gain stages; index 3..0 is clke1, clkd1, clke0, clkd0 for the output chains} 0 -800 0 0 0.3 0.3 {}
T {BIAS REFERENCE} 0 -1300 0 0 0.4 0.4 {}
C {devices/res.sym} 120 -1170 0 0 {name=R1 value=\{4k*rscale\} m=1}
T {sets the gain stage tails, so the stage swing is a resistor ratio times the diode overdrive} 150 -1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -1200 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -1140 0 0 {name=l2 lab=bias}
C {devices/nmos4.sym} 100 -1050 0 0 {name=N1 model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {half a stage tail, about 40 uA at ss} 60 -1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -1050 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 120 -1080 0 0 {name=l4 lab=bias}
C {devices/lab_pin.sym} 120 -1020 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 120 -1050 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 400 -1050 0 0 {name=C1 value=\{20f*cscale\} m=1}
T {holds bias against the tail ripple at twice the clock rate} 430 -1070 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -1080 0 0 {name=l7 lab=bias}
C {devices/lab_pin.sym} 400 -1020 0 0 {name=l8 lab=vss}
T {GAIN STAGES} 0 -950 0 0 0.4 0.4 {}
C {devices/nmos4.sym} 700 -1200 0 0 {name=N2[1:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {6 fins loads the mixer output no more than the first cut did} 660 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l9 lab=cke,ckd}
C {devices/lab_pin.sym} 720 -1230 0 0 {name=l10 lab=firstb[1:0]}
C {devices/lab_pin.sym} 720 -1170 0 0 {name=l11 lab=tail1[1:0]}
C {devices/lab_pin.sym} 720 -1200 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 900 -1200 0 0 {name=N3[1:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {matched to the plus side} 860 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l13 lab=ckeb,ckdb}
C {devices/lab_pin.sym} 920 -1230 0 0 {name=l14 lab=first[1:0]}
C {devices/lab_pin.sym} 920 -1170 0 0 {name=l15 lab=tail1[1:0]}
C {devices/lab_pin.sym} 920 -1200 0 0 {name=l16 lab=vss}
C {devices/nmos4.sym} 800 -1050 0 0 {name=N4[1:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=8"}
T {about 60 uA at ss} 760 -1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -1050 0 0 {name=l17 lab=bias}
C {devices/lab_pin.sym} 820 -1080 0 0 {name=l18 lab=tail1[1:0]}
C {devices/lab_pin.sym} 820 -1020 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -1050 0 0 {name=l20 lab=vss}
C {devices/res.sym} 700 -1350 0 0 {name=R2[1:0] value=\{6k*rscale\} m=1}
T {drop of about 0.2 V leaves the next pair its tail headroom at ss} 730 -1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -1380 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 700 -1320 0 0 {name=l22 lab=firstb[1:0]}
C {devices/res.sym} 900 -1350 0 0 {name=R3[1:0] value=\{6k*rscale\} m=1}
C {devices/lab_pin.sym} 900 -1380 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 900 -1320 0 0 {name=l24 lab=first[1:0]}
C {devices/nmos4.sym} 1200 -1200 0 0 {name=N5[1:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {second stage, same as the first} 1160 -1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l25 lab=first[1:0]}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l26 lab=secondb[1:0]}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l27 lab=tail2[1:0]}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l28 lab=vss}
C {devices/nmos4.sym} 1400 -1200 0 0 {name=N6[1:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l29 lab=firstb[1:0]}
C {devices/lab_pin.sym} 1420 -1230 0 0 {name=l30 lab=second[1:0]}
C {devices/lab_pin.sym} 1420 -1170 0 0 {name=l31 lab=tail2[1:0]}
C {devices/lab_pin.sym} 1420 -1200 0 0 {name=l32 lab=vss}
C {devices/nmos4.sym} 1300 -1050 0 0 {name=N7[1:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=8"}
C {devices/lab_pin.sym} 1280 -1050 0 0 {name=l33 lab=bias}
C {devices/lab_pin.sym} 1320 -1080 0 0 {name=l34 lab=tail2[1:0]}
C {devices/lab_pin.sym} 1320 -1020 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1320 -1050 0 0 {name=l36 lab=vss}
C {devices/res.sym} 1200 -1350 0 0 {name=R4[1:0] value=\{6k*rscale\} m=1}
C {devices/lab_pin.sym} 1200 -1380 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1200 -1320 0 0 {name=l38 lab=secondb[1:0]}
C {devices/res.sym} 1400 -1350 0 0 {name=R5[1:0] value=\{6k*rscale\} m=1}
C {devices/lab_pin.sym} 1400 -1380 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1400 -1320 0 0 {name=l40 lab=second[1:0]}
T {OUTPUT CHAINS} 0 -450 0 0 0.4 0.4 {}
C {devices/capa.sym} 100 -300 0 0 {name=C2[3:0] value=\{5f*cscale\} m=1}
T {AC coupling, so the first inverter sits at its own threshold and the duty stays near 50 % at every corner} 130 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l41 lab=second[1],second[0],secondb[1],secondb[0]}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l42 lab=gate[3:0]}
C {devices/res.sym} 300 -300 0 0 {name=R6[3:0] value=\{40k*rscale\} m=1}
T {self-bias at the inverter threshold} 330 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l43 lab=amp[3:0]}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l44 lab=gate[3:0]}
C {devices/pmos4.sym} 500 -350 0 0 {name=N8[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {small, because it draws current at its threshold all the time} 460 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l45 lab=gate[3:0]}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l47 lab=amp[3:0]}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l48 lab=vdd}
C {devices/nmos4.sym} 500 -200 0 0 {name=N9[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=2"}
T {equal fins keep every stage of the chain at one threshold} 460 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l49 lab=gate[3:0]}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l50 lab=amp[3:0]}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l52 lab=vss}
C {devices/pmos4.sym} 700 -350 0 0 {name=N10[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {drives both output inverters, 32 fins} 660 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l53 lab=amp[3:0]}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l55 lab=middle[3:0]}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 700 -200 0 0 {name=N11[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l57 lab=amp[3:0]}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l58 lab=middle[3:0]}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l60 lab=vss}
C {devices/pmos4.sym} 900 -350 0 0 {name=N12[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=12"}
T {about 12 ps edges (20-80 %) into the slicer clock at ss} 860 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l61 lab=middle[3:0]}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l63 lab=clke1,clkd1,clke0,clkd0}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l64 lab=vdd}
C {devices/nmos4.sym} 900 -200 0 0 {name=N13[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=12"}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l65 lab=middle[3:0]}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l66 lab=clke1,clkd1,clke0,clkd0}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l68 lab=vss}
C {devices/pmos4.sym} 1100 -350 0 0 {name=N14[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=20"}
T {separate drive for the phase detector and deserialiser clocks, so their load stays off the slicer clocks; 20 fins give about 20 ps edges into 24 flop clock pins at ss} 1060 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l69 lab=middle[3:0]}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l71 lab=dclke1,dclkd1,dclke0,dclkd0}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l72 lab=vdd}
C {devices/nmos4.sym} 1100 -200 0 0 {name=N15[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=20"}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l73 lab=middle[3:0]}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l74 lab=dclke1,dclkd1,dclke0,dclkd0}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l76 lab=vss}
T {WIRE LOADS} 0 0 0 0 0.4 0.4 {}
C {devices/capa.sym} 100 100 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l77 lab=bias}
C {devices/lab_pin.sym} 100 130 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 200 100 0 0 {name=C4[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l79 lab=tail1[1:0]}
C {devices/lab_pin.sym} 200 130 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 300 100 0 0 {name=C5[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l81 lab=first[1:0]}
C {devices/lab_pin.sym} 300 130 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 400 100 0 0 {name=C6[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l83 lab=firstb[1:0]}
C {devices/lab_pin.sym} 400 130 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 500 100 0 0 {name=C7[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l85 lab=tail2[1:0]}
C {devices/lab_pin.sym} 500 130 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 600 100 0 0 {name=C8[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l87 lab=second[1:0]}
C {devices/lab_pin.sym} 600 130 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 700 100 0 0 {name=C9[1:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=l89 lab=secondb[1:0]}
C {devices/lab_pin.sym} 700 130 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 800 100 0 0 {name=C10[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l91 lab=gate[3:0]}
C {devices/lab_pin.sym} 800 130 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 900 100 0 0 {name=C11[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l93 lab=amp[3:0]}
C {devices/lab_pin.sym} 900 130 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 1000 100 0 0 {name=C12[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l95 lab=middle[3:0]}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 1100 100 0 0 {name=C13[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l97 lab=clke1,clkd1,clke0,clkd0}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 1200 100 0 0 {name=C14[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l99 lab=dclke1,dclkd1,dclke0,dclkd0}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l100 lab=vss}
