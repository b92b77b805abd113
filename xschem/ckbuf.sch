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
C {devices/opin.sym} 1200 -600 0 0 {name=p5 lab=clkd0}
C {devices/opin.sym} 1200 -580 0 0 {name=p6 lab=clke0}
C {devices/opin.sym} 1200 -560 0 0 {name=p7 lab=clkd1}
C {devices/opin.sym} 1200 -540 0 0 {name=p8 lab=clke1}
C {devices/opin.sym} 1200 -520 0 0 {name=p11 lab=dclkd0}
C {devices/opin.sym} 1200 -500 0 0 {name=p12 lab=dclke0}
C {devices/opin.sym} 1200 -480 0 0 {name=p13 lab=dclkd1}
C {devices/opin.sym} 1200 -460 0 0 {name=p14 lab=dclke1}
C {devices/iopin.sym} 0 -700 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 -680 0 0 {name=p10 lab=vss}
T {index 3..0 is clke1, clkd1, clke0, clkd0} 0 -800 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 100 -350 0 0 {name=N3[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {mirror diode, matched to the output side} 60 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l1 lab=mirror[3:0]}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l3 lab=mirror[3:0]}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l4 lab=vdd}
C {devices/pmos4.sym} 300 -350 0 0 {name=N4[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {mirror output} 260 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l5 lab=mirror[3:0]}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l7 lab=amp[3:0]}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 100 -200 0 0 {name=N1[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {lvt pair keeps gain with the input common mode near vdd - 0.2 V} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l9 lab=ckeb,ckdb,cke,ckd}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l10 lab=mirror[3:0]}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l11 lab=tail[3:0]}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 300 -200 0 0 {name=N2[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {matched to the plus side} 260 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=cke,ckd,ckeb,ckdb}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l14 lab=amp[3:0]}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l15 lab=tail[3:0]}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 lab=vss}
C {devices/nmos4.sym} 200 -80 0 0 {name=N5[3:0] model=nmos_rvt w=0 l=20n m=1 extra="nfin=4"}
T {gate at vdd, since the cell has no bias port} 160 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l18 lab=tail[3:0]}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l20 lab=vss}
C {devices/pmos4.sym} 500 -350 0 0 {name=N6[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {restores the amplifier output to full swing and drives the output stage} 460 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l21 lab=amp[3:0]}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l23 lab=middle[3:0]}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 500 -200 0 0 {name=N7[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {equal fins with the pmos for a centred threshold} 460 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l25 lab=amp[3:0]}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l26 lab=middle[3:0]}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l28 lab=vss}
C {devices/pmos4.sym} 700 -350 0 0 {name=N8[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=12"}
T {about 15 ps edges into the slicer clock and three flop clock pins at ss} 660 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l29 lab=middle[3:0]}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l31 lab=clke1,clkd1,clke0,clkd0}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 700 -200 0 0 {name=N9[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=12"}
T {output driver} 660 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l33 lab=middle[3:0]}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l34 lab=clke1,clkd1,clke0,clkd0}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 900 -350 0 0 {name=C1[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 -380 0 0 {name=l37 lab=mirror[3:0]}
C {devices/lab_pin.sym} 900 -320 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 1000 -350 0 0 {name=C2[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l39 lab=amp[3:0]}
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 1100 -350 0 0 {name=C3[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 -380 0 0 {name=l41 lab=tail[3:0]}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 900 -200 0 0 {name=C4[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l43 lab=middle[3:0]}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 1000 -200 0 0 {name=C5[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l45 lab=clke1,clkd1,clke0,clkd0}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l46 lab=vss}
C {devices/pmos4.sym} 700 -650 0 0 {name=N10[3:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=12"}
T {separate drive for the phase detector and deserialiser clocks, so their load stays off the slicer clocks} 660 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l47 lab=middle[3:0]}
C {devices/lab_pin.sym} 720 -680 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l49 lab=dclke1,dclkd1,dclke0,dclkd0}
C {devices/lab_pin.sym} 720 -650 0 0 {name=l50 lab=vdd}
C {devices/nmos4.sym} 700 -500 0 0 {name=N11[3:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=12"}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l51 lab=middle[3:0]}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l52 lab=dclke1,dclkd1,dclke0,dclkd0}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 1100 -200 0 0 {name=C6[3:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l55 lab=dclke1,dclkd1,dclke0,dclkd0}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l56 lab=vss}
