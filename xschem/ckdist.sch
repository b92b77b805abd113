v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -2400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 0 -2380 0 0 {name=p2 lab=inb}
C {devices/opin.sym} 300 -2400 0 0 {name=p3 lab=tap0}
C {devices/opin.sym} 300 -2380 0 0 {name=p4 lab=tap0b}
C {devices/opin.sym} 300 -2360 0 0 {name=p5 lab=tap1}
C {devices/opin.sym} 300 -2340 0 0 {name=p6 lab=tap1b}
C {devices/opin.sym} 300 -2320 0 0 {name=p7 lab=tap2}
C {devices/opin.sym} 300 -2300 0 0 {name=p8 lab=tap2b}
C {devices/opin.sym} 300 -2280 0 0 {name=p9 lab=tap3}
C {devices/opin.sym} 300 -2260 0 0 {name=p10 lab=tap3b}
C {devices/opin.sym} 300 -2240 0 0 {name=p11 lab=tap4}
C {devices/opin.sym} 300 -2220 0 0 {name=p12 lab=tap4b}
C {devices/opin.sym} 300 -2200 0 0 {name=p13 lab=tap5}
C {devices/opin.sym} 300 -2180 0 0 {name=p14 lab=tap5b}
C {devices/opin.sym} 300 -2160 0 0 {name=p15 lab=tap6}
C {devices/opin.sym} 300 -2140 0 0 {name=p16 lab=tap6b}
C {devices/opin.sym} 300 -2120 0 0 {name=p17 lab=tap7}
C {devices/opin.sym} 300 -2100 0 0 {name=p18 lab=tap7b}
C {devices/opin.sym} 300 -2080 0 0 {name=p19 lab=tap8}
C {devices/opin.sym} 300 -2060 0 0 {name=p20 lab=tap8b}
C {devices/opin.sym} 300 -2040 0 0 {name=p21 lab=tap9}
C {devices/opin.sym} 300 -2020 0 0 {name=p22 lab=tap9b}
C {devices/opin.sym} 300 -2000 0 0 {name=p23 lab=tap10}
C {devices/opin.sym} 300 -1980 0 0 {name=p24 lab=tap10b}
C {devices/opin.sym} 300 -1960 0 0 {name=p25 lab=tap11}
C {devices/opin.sym} 300 -1940 0 0 {name=p26 lab=tap11b}
C {devices/opin.sym} 300 -1920 0 0 {name=p27 lab=tap12}
C {devices/opin.sym} 300 -1900 0 0 {name=p28 lab=tap12b}
C {devices/opin.sym} 300 -1880 0 0 {name=p29 lab=tap13}
C {devices/opin.sym} 300 -1860 0 0 {name=p30 lab=tap13b}
C {devices/opin.sym} 300 -1840 0 0 {name=p31 lab=tap14}
C {devices/opin.sym} 300 -1820 0 0 {name=p32 lab=tap14b}
C {devices/opin.sym} 300 -1800 0 0 {name=p33 lab=tap15}
C {devices/opin.sym} 300 -1780 0 0 {name=p34 lab=tap15b}
C {devices/iopin.sym} 600 -2400 0 0 {name=p35 lab=vdd}
C {devices/iopin.sym} 600 -2380 0 0 {name=p36 lab=vss}
T {LINK GEOMETRY AND WIRE} 900 -2400 0 0 0.3 0.3 {}
T {Eighteen lanes at a 50 um pitch, with the CKI and CKQ lanes side by side in the middle of the link and eight data lanes on each side.} 900 -2350 0 0 0.2 0.2 {}
T {Each clock receiver feeds its distribution 25 um away at the centre, where one root inverter drives two spines, one to each side, each through a launch repeater halfway to its first lane.} 900 -2320 0 0 0.2 0.2 {}
T {A spine reaches its first lane at 75 um and its eighth at 425 um, so the farthest tap is 450 um of wire from the receiver instead of 875 um with one spine from one end.} 900 -2290 0 0 0.2 0.2 {}
T {Each spine repeats twice a lane pitch, and every lane takes its clock from the spine through its own tap buffer, so the spine sees the same load whatever the lane's interpolator does.} 900 -2260 0 0 0.2 0.2 {}
T {Taps are numbered in pairs at equal distance: even taps on the left spine, odd taps on the right, taps 14 and 15 farthest.} 900 -2230 0 0 0.2 0.2 {}
T {Wire on M6, minimum width, from the OpenROAD flow scripts, ASAP7 platform RC settings (setRC.tcl), set_layer_rc -layer M6:} 900 -2200 0 0 0.2 0.2 {}
T {resistance 1.18619E-02 kohm/um and capacitance 1.76146E-01 fF/um (units of the kit's Liberty files: kohm, fF, length in um),} 900 -2170 0 0 0.2 0.2 {}
T {that is 11.86 ohm and 0.176 fF per um, or 593 ohm and 8.81 fF for one 50 um lane pitch.} 900 -2140 0 0 0.2 0.2 {}
T {Each segment is one pi section. R follows rscale and C follows cscale, and both also scale with cwire/0.15f,} 900 -2110 0 0 0.2 0.2 {}
T {so a run with cwire doubled (the wire-load study) doubles the wire R and C of the distribution as well.} 900 -2080 0 0 0.2 0.2 {}
T {TRUE RAIL FROM IN} 0 -1960 0 0 0.3 0.3 {}
C {devices/res.sym} 0 -1850 0 0 {name=R1 value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
T {25 um from the receiver} 20 -1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -1880 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -1820 0 0 {name=l2 lab=a_root_in}
C {devices/capa.sym} 100 -1850 0 0 {name=C1 value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 100 -1880 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 100 -1820 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 200 -1850 0 0 {name=C2 value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 200 -1880 0 0 {name=l5 lab=a_root_in}
C {devices/lab_pin.sym} 200 -1820 0 0 {name=l6 lab=vss}
C {devices/pmos4.sym} 400 -1900 0 0 {name=N1 model=pmos_lvt w=0 l=20n m=1 extra="nfin=52"}
T {more pmos fins than nmos to match rise and fall at ss} 440 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -1900 0 0 {name=l7 lab=a_root_in}
C {devices/lab_pin.sym} 420 -1930 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 420 -1870 0 0 {name=l9 lab=a_root}
C {devices/lab_pin.sym} 420 -1900 0 0 {name=l10 lab=vdd}
C {devices/nmos4.sym} 400 -1800 0 0 {name=N2 model=nmos_lvt w=0 l=20n m=1 extra="nfin=40"}
T {drives two 37.5 um segments and two launch repeaters} 440 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -1800 0 0 {name=l11 lab=a_root_in}
C {devices/lab_pin.sym} 420 -1830 0 0 {name=l12 lab=a_root}
C {devices/lab_pin.sym} 420 -1770 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 -1800 0 0 {name=l14 lab=vss}
C {devices/res.sym} 700 -1850 0 0 {name=R2 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
T {half the 75 um to the first lane} 720 -1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -1880 0 0 {name=l15 lab=a_root}
C {devices/lab_pin.sym} 700 -1820 0 0 {name=l16 lab=a_left_launch}
C {devices/capa.sym} 800 -1850 0 0 {name=C3 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 800 -1880 0 0 {name=l17 lab=a_root}
C {devices/lab_pin.sym} 800 -1820 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 900 -1850 0 0 {name=C4 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 900 -1880 0 0 {name=l19 lab=a_left_launch}
C {devices/lab_pin.sym} 900 -1820 0 0 {name=l20 lab=vss}
C {devices/pmos4.sym} 1000 -1600 0 0 {name=N3 model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as a repeater} 1040 -1620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1600 0 0 {name=l21 lab=a_left_launch}
C {devices/lab_pin.sym} 1020 -1630 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 -1570 0 0 {name=l23 lab=a_left_launch_drive}
C {devices/lab_pin.sym} 1020 -1600 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 1000 -1500 0 0 {name=N4 model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as a repeater; one 75 um segment stopped the far taps at ss with the wire doubled} 1040 -1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1500 0 0 {name=l25 lab=a_left_launch}
C {devices/lab_pin.sym} 1020 -1530 0 0 {name=l26 lab=a_left_launch_drive}
C {devices/lab_pin.sym} 1020 -1470 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1020 -1500 0 0 {name=l28 lab=vss}
C {devices/res.sym} 1300 -1550 0 0 {name=R3 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
T {second half} 1320 -1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -1580 0 0 {name=l29 lab=a_left_launch_drive}
C {devices/lab_pin.sym} 1300 -1520 0 0 {name=l30 lab=a_left[0]}
C {devices/capa.sym} 1400 -1550 0 0 {name=C5 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1400 -1580 0 0 {name=l31 lab=a_left_launch_drive}
C {devices/lab_pin.sym} 1400 -1520 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1500 -1550 0 0 {name=C6 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1500 -1580 0 0 {name=l33 lab=a_left[0]}
C {devices/lab_pin.sym} 1500 -1520 0 0 {name=l34 lab=vss}
C {devices/pmos4.sym} 1100 -1900 0 0 {name=N5[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {pmos wider to balance rise and fall} 1140 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -1900 0 0 {name=l35 lab=a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 1120 -1930 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1120 -1870 0 0 {name=l37 lab=a_left_drive[6],a_left_drive[5],a_left_drive[4],a_left_drive[3],a_left_drive[2],a_left_drive[1],a_left_drive[0]}
C {devices/lab_pin.sym} 1120 -1900 0 0 {name=l38 lab=vdd}
C {devices/nmos4.sym} 1100 -1800 0 0 {name=N6[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {repeater into half a lane pitch, because with whole pitches a 48 percent input stopped the far taps at ss with the wire doubled} 1140 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -1800 0 0 {name=l39 lab=a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 1120 -1830 0 0 {name=l40 lab=a_left_drive[6],a_left_drive[5],a_left_drive[4],a_left_drive[3],a_left_drive[2],a_left_drive[1],a_left_drive[0]}
C {devices/lab_pin.sym} 1120 -1770 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1120 -1800 0 0 {name=l42 lab=vss}
C {devices/res.sym} 1400 -1850 0 0 {name=R4[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
T {first half of a lane pitch} 1420 -1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -1880 0 0 {name=l43 lab=a_left_drive[6],a_left_drive[5],a_left_drive[4],a_left_drive[3],a_left_drive[2],a_left_drive[1],a_left_drive[0]}
C {devices/lab_pin.sym} 1400 -1820 0 0 {name=l44 lab=a_left_half[6],a_left_half[5],a_left_half[4],a_left_half[3],a_left_half[2],a_left_half[1],a_left_half[0]}
C {devices/capa.sym} 1500 -1850 0 0 {name=C7[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1500 -1880 0 0 {name=l45 lab=a_left_drive[6],a_left_drive[5],a_left_drive[4],a_left_drive[3],a_left_drive[2],a_left_drive[1],a_left_drive[0]}
C {devices/lab_pin.sym} 1500 -1820 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 1600 -1850 0 0 {name=C8[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1600 -1880 0 0 {name=l47 lab=a_left_half[6],a_left_half[5],a_left_half[4],a_left_half[3],a_left_half[2],a_left_half[1],a_left_half[0]}
C {devices/lab_pin.sym} 1600 -1820 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 1900 -1900 0 0 {name=N7[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {balances rise and fall into the pair gates} 1940 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -1900 0 0 {name=l49 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 1920 -1930 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1920 -1870 0 0 {name=l51 lab=tap14b,tap12b,tap10b,tap8b,tap6b,tap4b,tap2b,tap0b}
C {devices/lab_pin.sym} 1920 -1900 0 0 {name=l52 lab=vdd}
C {devices/nmos4.sym} 1900 -1800 0 0 {name=N8[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {tap buffer, about 3 fF of interpolator input, keeps the pi load off the spine} 1940 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -1800 0 0 {name=l53 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 1920 -1830 0 0 {name=l54 lab=tap14b,tap12b,tap10b,tap8b,tap6b,tap4b,tap2b,tap0b}
C {devices/lab_pin.sym} 1920 -1770 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1920 -1800 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 2200 -1900 0 0 {name=N9[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, barely loads the spine} 2240 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -1900 0 0 {name=l57 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 2220 -1930 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2220 -1870 0 0 {name=l59 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 2220 -1900 0 0 {name=l60 lab=vdd}
C {devices/nmos4.sym} 2200 -1800 0 0 {name=N10[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {weak cross-coupling pulls the rails' crossings together; without it the far duty was 48.6 percent at ss} 2240 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -1800 0 0 {name=l61 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 2220 -1830 0 0 {name=l62 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 2220 -1770 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2220 -1800 0 0 {name=l64 lab=vss}
C {devices/res.sym} 2500 -1850 0 0 {name=R5 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 2500 -1880 0 0 {name=l65 lab=a_root}
C {devices/lab_pin.sym} 2500 -1820 0 0 {name=l66 lab=a_right_launch}
C {devices/capa.sym} 2600 -1850 0 0 {name=C9 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 2600 -1880 0 0 {name=l67 lab=a_root}
C {devices/lab_pin.sym} 2600 -1820 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 2700 -1850 0 0 {name=C10 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 2700 -1880 0 0 {name=l69 lab=a_right_launch}
C {devices/lab_pin.sym} 2700 -1820 0 0 {name=l70 lab=vss}
C {devices/pmos4.sym} 2800 -1600 0 0 {name=N11 model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 2840 -1620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -1600 0 0 {name=l71 lab=a_right_launch}
C {devices/lab_pin.sym} 2820 -1630 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2820 -1570 0 0 {name=l73 lab=a_right_launch_drive}
C {devices/lab_pin.sym} 2820 -1600 0 0 {name=l74 lab=vdd}
C {devices/nmos4.sym} 2800 -1500 0 0 {name=N12 model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 2840 -1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -1500 0 0 {name=l75 lab=a_right_launch}
C {devices/lab_pin.sym} 2820 -1530 0 0 {name=l76 lab=a_right_launch_drive}
C {devices/lab_pin.sym} 2820 -1470 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2820 -1500 0 0 {name=l78 lab=vss}
C {devices/res.sym} 3100 -1550 0 0 {name=R6 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3100 -1580 0 0 {name=l79 lab=a_right_launch_drive}
C {devices/lab_pin.sym} 3100 -1520 0 0 {name=l80 lab=a_right[0]}
C {devices/capa.sym} 3200 -1550 0 0 {name=C11 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3200 -1580 0 0 {name=l81 lab=a_right_launch_drive}
C {devices/lab_pin.sym} 3200 -1520 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 3300 -1550 0 0 {name=C12 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3300 -1580 0 0 {name=l83 lab=a_right[0]}
C {devices/lab_pin.sym} 3300 -1520 0 0 {name=l84 lab=vss}
C {devices/pmos4.sym} 2900 -1900 0 0 {name=N13[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 2940 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 -1900 0 0 {name=l85 lab=a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 2920 -1930 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2920 -1870 0 0 {name=l87 lab=a_right_drive[6],a_right_drive[5],a_right_drive[4],a_right_drive[3],a_right_drive[2],a_right_drive[1],a_right_drive[0]}
C {devices/lab_pin.sym} 2920 -1900 0 0 {name=l88 lab=vdd}
C {devices/nmos4.sym} 2900 -1800 0 0 {name=N14[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 2940 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 -1800 0 0 {name=l89 lab=a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 2920 -1830 0 0 {name=l90 lab=a_right_drive[6],a_right_drive[5],a_right_drive[4],a_right_drive[3],a_right_drive[2],a_right_drive[1],a_right_drive[0]}
C {devices/lab_pin.sym} 2920 -1770 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2920 -1800 0 0 {name=l92 lab=vss}
C {devices/res.sym} 3200 -1850 0 0 {name=R7[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3200 -1880 0 0 {name=l93 lab=a_right_drive[6],a_right_drive[5],a_right_drive[4],a_right_drive[3],a_right_drive[2],a_right_drive[1],a_right_drive[0]}
C {devices/lab_pin.sym} 3200 -1820 0 0 {name=l94 lab=a_right_half[6],a_right_half[5],a_right_half[4],a_right_half[3],a_right_half[2],a_right_half[1],a_right_half[0]}
C {devices/capa.sym} 3300 -1850 0 0 {name=C13[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3300 -1880 0 0 {name=l95 lab=a_right_drive[6],a_right_drive[5],a_right_drive[4],a_right_drive[3],a_right_drive[2],a_right_drive[1],a_right_drive[0]}
C {devices/lab_pin.sym} 3300 -1820 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 3400 -1850 0 0 {name=C14[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3400 -1880 0 0 {name=l97 lab=a_right_half[6],a_right_half[5],a_right_half[4],a_right_half[3],a_right_half[2],a_right_half[1],a_right_half[0]}
C {devices/lab_pin.sym} 3400 -1820 0 0 {name=l98 lab=vss}
C {devices/pmos4.sym} 3700 -1900 0 0 {name=N15[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {as the first spine} 3740 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -1900 0 0 {name=l99 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 3720 -1930 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 3720 -1870 0 0 {name=l101 lab=tap15b,tap13b,tap11b,tap9b,tap7b,tap5b,tap3b,tap1b}
C {devices/lab_pin.sym} 3720 -1900 0 0 {name=l102 lab=vdd}
C {devices/nmos4.sym} 3700 -1800 0 0 {name=N16[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {as the first spine} 3740 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -1800 0 0 {name=l103 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 3720 -1830 0 0 {name=l104 lab=tap15b,tap13b,tap11b,tap9b,tap7b,tap5b,tap3b,tap1b}
C {devices/lab_pin.sym} 3720 -1770 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3720 -1800 0 0 {name=l106 lab=vss}
C {devices/pmos4.sym} 4000 -1900 0 0 {name=N17[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first spine} 4040 -1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -1900 0 0 {name=l107 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 4020 -1930 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 4020 -1870 0 0 {name=l109 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 4020 -1900 0 0 {name=l110 lab=vdd}
C {devices/nmos4.sym} 4000 -1800 0 0 {name=N18[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first spine} 4040 -1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -1800 0 0 {name=l111 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 4020 -1830 0 0 {name=l112 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 4020 -1770 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 4020 -1800 0 0 {name=l114 lab=vss}
T {COMPLEMENT RAIL FROM INB} 0 -960 0 0 0.3 0.3 {}
C {devices/res.sym} 0 -850 0 0 {name=R8 value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 0 -880 0 0 {name=l115 lab=inb}
C {devices/lab_pin.sym} 0 -820 0 0 {name=l116 lab=b_root_in}
C {devices/capa.sym} 100 -850 0 0 {name=C15 value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 100 -880 0 0 {name=l117 lab=inb}
C {devices/lab_pin.sym} 100 -820 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 200 -850 0 0 {name=C16 value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 200 -880 0 0 {name=l119 lab=b_root_in}
C {devices/lab_pin.sym} 200 -820 0 0 {name=l120 lab=vss}
C {devices/pmos4.sym} 400 -900 0 0 {name=N19 model=pmos_lvt w=0 l=20n m=1 extra="nfin=52"}
T {as the true rail} 440 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l121 lab=b_root_in}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l123 lab=b_root}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l124 lab=vdd}
C {devices/nmos4.sym} 400 -800 0 0 {name=N20 model=nmos_lvt w=0 l=20n m=1 extra="nfin=40"}
T {as the true rail} 440 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l125 lab=b_root_in}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l126 lab=b_root}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l128 lab=vss}
C {devices/res.sym} 700 -850 0 0 {name=R9 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 700 -880 0 0 {name=l129 lab=b_root}
C {devices/lab_pin.sym} 700 -820 0 0 {name=l130 lab=b_left_launch}
C {devices/capa.sym} 800 -850 0 0 {name=C17 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 800 -880 0 0 {name=l131 lab=b_root}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 900 -850 0 0 {name=C18 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 900 -880 0 0 {name=l133 lab=b_left_launch}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l134 lab=vss}
C {devices/pmos4.sym} 1000 -600 0 0 {name=N21 model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 1040 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l135 lab=b_left_launch}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l137 lab=b_left_launch_drive}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l138 lab=vdd}
C {devices/nmos4.sym} 1000 -500 0 0 {name=N22 model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 1040 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l139 lab=b_left_launch}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l140 lab=b_left_launch_drive}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l142 lab=vss}
C {devices/res.sym} 1300 -550 0 0 {name=R10 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l143 lab=b_left_launch_drive}
C {devices/lab_pin.sym} 1300 -520 0 0 {name=l144 lab=b_left[0]}
C {devices/capa.sym} 1400 -550 0 0 {name=C19 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1400 -580 0 0 {name=l145 lab=b_left_launch_drive}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 1500 -550 0 0 {name=C20 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1500 -580 0 0 {name=l147 lab=b_left[0]}
C {devices/lab_pin.sym} 1500 -520 0 0 {name=l148 lab=vss}
C {devices/pmos4.sym} 1100 -900 0 0 {name=N23[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 1140 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l149 lab=b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 1120 -930 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1120 -870 0 0 {name=l151 lab=b_left_drive[6],b_left_drive[5],b_left_drive[4],b_left_drive[3],b_left_drive[2],b_left_drive[1],b_left_drive[0]}
C {devices/lab_pin.sym} 1120 -900 0 0 {name=l152 lab=vdd}
C {devices/nmos4.sym} 1100 -800 0 0 {name=N24[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 1140 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l153 lab=b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l154 lab=b_left_drive[6],b_left_drive[5],b_left_drive[4],b_left_drive[3],b_left_drive[2],b_left_drive[1],b_left_drive[0]}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l156 lab=vss}
C {devices/res.sym} 1400 -850 0 0 {name=R11[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1400 -880 0 0 {name=l157 lab=b_left_drive[6],b_left_drive[5],b_left_drive[4],b_left_drive[3],b_left_drive[2],b_left_drive[1],b_left_drive[0]}
C {devices/lab_pin.sym} 1400 -820 0 0 {name=l158 lab=b_left_half[6],b_left_half[5],b_left_half[4],b_left_half[3],b_left_half[2],b_left_half[1],b_left_half[0]}
C {devices/capa.sym} 1500 -850 0 0 {name=C21[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1500 -880 0 0 {name=l159 lab=b_left_drive[6],b_left_drive[5],b_left_drive[4],b_left_drive[3],b_left_drive[2],b_left_drive[1],b_left_drive[0]}
C {devices/lab_pin.sym} 1500 -820 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 1600 -850 0 0 {name=C22[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 1600 -880 0 0 {name=l161 lab=b_left_half[6],b_left_half[5],b_left_half[4],b_left_half[3],b_left_half[2],b_left_half[1],b_left_half[0]}
C {devices/lab_pin.sym} 1600 -820 0 0 {name=l162 lab=vss}
C {devices/pmos4.sym} 1900 -900 0 0 {name=N25[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {as the first spine} 1940 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l163 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 1920 -930 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1920 -870 0 0 {name=l165 lab=tap14,tap12,tap10,tap8,tap6,tap4,tap2,tap0}
C {devices/lab_pin.sym} 1920 -900 0 0 {name=l166 lab=vdd}
C {devices/nmos4.sym} 1900 -800 0 0 {name=N26[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {as the first spine} 1940 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l167 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 1920 -830 0 0 {name=l168 lab=tap14,tap12,tap10,tap8,tap6,tap4,tap2,tap0}
C {devices/lab_pin.sym} 1920 -770 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1920 -800 0 0 {name=l170 lab=vss}
C {devices/pmos4.sym} 2200 -900 0 0 {name=N27[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first spine} 2240 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l171 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 2220 -930 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 2220 -870 0 0 {name=l173 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 2220 -900 0 0 {name=l174 lab=vdd}
C {devices/nmos4.sym} 2200 -800 0 0 {name=N28[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first spine} 2240 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l175 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 2220 -830 0 0 {name=l176 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 2220 -770 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2220 -800 0 0 {name=l178 lab=vss}
C {devices/res.sym} 2500 -850 0 0 {name=R12 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 2500 -880 0 0 {name=l179 lab=b_root}
C {devices/lab_pin.sym} 2500 -820 0 0 {name=l180 lab=b_right_launch}
C {devices/capa.sym} 2600 -850 0 0 {name=C23 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 2600 -880 0 0 {name=l181 lab=b_root}
C {devices/lab_pin.sym} 2600 -820 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 2700 -850 0 0 {name=C24 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 2700 -880 0 0 {name=l183 lab=b_right_launch}
C {devices/lab_pin.sym} 2700 -820 0 0 {name=l184 lab=vss}
C {devices/pmos4.sym} 2800 -600 0 0 {name=N29 model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 2840 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l185 lab=b_right_launch}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l187 lab=b_right_launch_drive}
C {devices/lab_pin.sym} 2820 -600 0 0 {name=l188 lab=vdd}
C {devices/nmos4.sym} 2800 -500 0 0 {name=N30 model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 2840 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l189 lab=b_right_launch}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=l190 lab=b_right_launch_drive}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2820 -500 0 0 {name=l192 lab=vss}
C {devices/res.sym} 3100 -550 0 0 {name=R13 value=\{11.8619*37.5*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3100 -580 0 0 {name=l193 lab=b_right_launch_drive}
C {devices/lab_pin.sym} 3100 -520 0 0 {name=l194 lab=b_right[0]}
C {devices/capa.sym} 3200 -550 0 0 {name=C25 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3200 -580 0 0 {name=l195 lab=b_right_launch_drive}
C {devices/lab_pin.sym} 3200 -520 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 3300 -550 0 0 {name=C26 value=\{0.176146f*37.5/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3300 -580 0 0 {name=l197 lab=b_right[0]}
C {devices/lab_pin.sym} 3300 -520 0 0 {name=l198 lab=vss}
C {devices/pmos4.sym} 2900 -900 0 0 {name=N31[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 2940 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 -900 0 0 {name=l199 lab=b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 2920 -930 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2920 -870 0 0 {name=l201 lab=b_right_drive[6],b_right_drive[5],b_right_drive[4],b_right_drive[3],b_right_drive[2],b_right_drive[1],b_right_drive[0]}
C {devices/lab_pin.sym} 2920 -900 0 0 {name=l202 lab=vdd}
C {devices/nmos4.sym} 2900 -800 0 0 {name=N32[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 2940 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 -800 0 0 {name=l203 lab=b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 2920 -830 0 0 {name=l204 lab=b_right_drive[6],b_right_drive[5],b_right_drive[4],b_right_drive[3],b_right_drive[2],b_right_drive[1],b_right_drive[0]}
C {devices/lab_pin.sym} 2920 -770 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2920 -800 0 0 {name=l206 lab=vss}
C {devices/res.sym} 3200 -850 0 0 {name=R14[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3200 -880 0 0 {name=l207 lab=b_right_drive[6],b_right_drive[5],b_right_drive[4],b_right_drive[3],b_right_drive[2],b_right_drive[1],b_right_drive[0]}
C {devices/lab_pin.sym} 3200 -820 0 0 {name=l208 lab=b_right_half[6],b_right_half[5],b_right_half[4],b_right_half[3],b_right_half[2],b_right_half[1],b_right_half[0]}
C {devices/capa.sym} 3300 -850 0 0 {name=C27[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3300 -880 0 0 {name=l209 lab=b_right_drive[6],b_right_drive[5],b_right_drive[4],b_right_drive[3],b_right_drive[2],b_right_drive[1],b_right_drive[0]}
C {devices/lab_pin.sym} 3300 -820 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 3400 -850 0 0 {name=C28[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 3400 -880 0 0 {name=l211 lab=b_right_half[6],b_right_half[5],b_right_half[4],b_right_half[3],b_right_half[2],b_right_half[1],b_right_half[0]}
C {devices/lab_pin.sym} 3400 -820 0 0 {name=l212 lab=vss}
C {devices/pmos4.sym} 3700 -900 0 0 {name=N33[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=8"}
T {as the first spine} 3740 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -900 0 0 {name=l213 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 3720 -930 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 3720 -870 0 0 {name=l215 lab=tap15,tap13,tap11,tap9,tap7,tap5,tap3,tap1}
C {devices/lab_pin.sym} 3720 -900 0 0 {name=l216 lab=vdd}
C {devices/nmos4.sym} 3700 -800 0 0 {name=N34[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=6"}
T {as the first spine} 3740 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -800 0 0 {name=l217 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 3720 -830 0 0 {name=l218 lab=tap15,tap13,tap11,tap9,tap7,tap5,tap3,tap1}
C {devices/lab_pin.sym} 3720 -770 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 3720 -800 0 0 {name=l220 lab=vss}
C {devices/pmos4.sym} 4000 -900 0 0 {name=N35[7:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first spine} 4040 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -900 0 0 {name=l221 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 4020 -930 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 4020 -870 0 0 {name=l223 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 4020 -900 0 0 {name=l224 lab=vdd}
C {devices/nmos4.sym} 4000 -800 0 0 {name=N36[7:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first spine} 4040 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -800 0 0 {name=l225 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 4020 -830 0 0 {name=l226 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 4020 -770 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 4020 -800 0 0 {name=l228 lab=vss}
T {WIRE LOADS} 0 140 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 200 0 0 {name=C29 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l229 lab=a_root_in}
C {devices/lab_pin.sym} 0 230 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 100 200 0 0 {name=C30 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l231 lab=a_root}
C {devices/lab_pin.sym} 100 230 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=C31 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l233 lab=a_left_launch}
C {devices/lab_pin.sym} 200 230 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 300 200 0 0 {name=C32 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l235 lab=a_left_launch_drive}
C {devices/lab_pin.sym} 300 230 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 400 200 0 0 {name=C33[7:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l237 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1],a_left[0]}
C {devices/lab_pin.sym} 400 230 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 500 200 0 0 {name=C34[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l239 lab=a_left_drive[6],a_left_drive[5],a_left_drive[4],a_left_drive[3],a_left_drive[2],a_left_drive[1],a_left_drive[0]}
C {devices/lab_pin.sym} 500 230 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=C35 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l241 lab=a_right_launch}
C {devices/lab_pin.sym} 600 230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 700 200 0 0 {name=C36 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l243 lab=a_right_launch_drive}
C {devices/lab_pin.sym} 700 230 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 800 200 0 0 {name=C37[7:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l245 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1],a_right[0]}
C {devices/lab_pin.sym} 800 230 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 900 200 0 0 {name=C38[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l247 lab=a_right_drive[6],a_right_drive[5],a_right_drive[4],a_right_drive[3],a_right_drive[2],a_right_drive[1],a_right_drive[0]}
C {devices/lab_pin.sym} 900 230 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 1000 200 0 0 {name=C39 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l249 lab=b_root_in}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 1100 200 0 0 {name=C40 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l251 lab=b_root}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1200 200 0 0 {name=C41 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l253 lab=b_left_launch}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1300 200 0 0 {name=C42 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l255 lab=b_left_launch_drive}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1400 200 0 0 {name=C43[7:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l257 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1],b_left[0]}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1500 200 0 0 {name=C44[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l259 lab=b_left_drive[6],b_left_drive[5],b_left_drive[4],b_left_drive[3],b_left_drive[2],b_left_drive[1],b_left_drive[0]}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 1600 200 0 0 {name=C45 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l261 lab=b_right_launch}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 1700 200 0 0 {name=C46 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l263 lab=b_right_launch_drive}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 1800 200 0 0 {name=C47[7:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l265 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1],b_right[0]}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 1900 200 0 0 {name=C48[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l267 lab=b_right_drive[6],b_right_drive[5],b_right_drive[4],b_right_drive[3],b_right_drive[2],b_right_drive[1],b_right_drive[0]}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 2000 200 0 0 {name=C49[31:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l269 lab=tap0,tap0b,tap1,tap1b,tap2,tap2b,tap3,tap3b,tap4,tap4b,tap5,tap5b,tap6,tap6b,tap7,tap7b,tap8,tap8b,tap9,tap9b,tap10,tap10b,tap11,tap11b,tap12,tap12b,tap13,tap13b,tap14,tap14b,tap15,tap15b}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l270 lab=vss}
T {HALF-PITCH REPEATERS} 0 330 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 100 450 0 0 {name=N37[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {same as the spine repeater it follows} 140 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 450 0 0 {name=l271 lab=a_left_half[6],a_left_half[5],a_left_half[4],a_left_half[3],a_left_half[2],a_left_half[1],a_left_half[0]}
C {devices/lab_pin.sym} 120 420 0 0 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 120 480 0 0 {name=l273 lab=a_left_half_drive[6],a_left_half_drive[5],a_left_half_drive[4],a_left_half_drive[3],a_left_half_drive[2],a_left_half_drive[1],a_left_half_drive[0]}
C {devices/lab_pin.sym} 120 450 0 0 {name=l274 lab=vdd}
C {devices/nmos4.sym} 400 450 0 0 {name=N38[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the spine repeater} 440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 450 0 0 {name=l275 lab=a_left_half[6],a_left_half[5],a_left_half[4],a_left_half[3],a_left_half[2],a_left_half[1],a_left_half[0]}
C {devices/lab_pin.sym} 420 420 0 0 {name=l276 lab=a_left_half_drive[6],a_left_half_drive[5],a_left_half_drive[4],a_left_half_drive[3],a_left_half_drive[2],a_left_half_drive[1],a_left_half_drive[0]}
C {devices/lab_pin.sym} 420 480 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 420 450 0 0 {name=l278 lab=vss}
C {devices/res.sym} 700 450 0 0 {name=R15[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
T {second half of the lane pitch} 720 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 420 0 0 {name=l279 lab=a_left_half_drive[6],a_left_half_drive[5],a_left_half_drive[4],a_left_half_drive[3],a_left_half_drive[2],a_left_half_drive[1],a_left_half_drive[0]}
C {devices/lab_pin.sym} 700 480 0 0 {name=l280 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1]}
C {devices/capa.sym} 800 450 0 0 {name=C50[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 800 420 0 0 {name=l281 lab=a_left_half_drive[6],a_left_half_drive[5],a_left_half_drive[4],a_left_half_drive[3],a_left_half_drive[2],a_left_half_drive[1],a_left_half_drive[0]}
C {devices/lab_pin.sym} 800 480 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 900 450 0 0 {name=C51[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 900 420 0 0 {name=l283 lab=a_left[7],a_left[6],a_left[5],a_left[4],a_left[3],a_left[2],a_left[1]}
C {devices/lab_pin.sym} 900 480 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 1000 450 0 0 {name=C52[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l285 lab=a_left_half[6],a_left_half[5],a_left_half[4],a_left_half[3],a_left_half[2],a_left_half[1],a_left_half[0]}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 1100 450 0 0 {name=C53[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l287 lab=a_left_half_drive[6],a_left_half_drive[5],a_left_half_drive[4],a_left_half_drive[3],a_left_half_drive[2],a_left_half_drive[1],a_left_half_drive[0]}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l288 lab=vss}
C {devices/pmos4.sym} 100 750 0 0 {name=N39[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 140 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 750 0 0 {name=l289 lab=a_right_half[6],a_right_half[5],a_right_half[4],a_right_half[3],a_right_half[2],a_right_half[1],a_right_half[0]}
C {devices/lab_pin.sym} 120 720 0 0 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 120 780 0 0 {name=l291 lab=a_right_half_drive[6],a_right_half_drive[5],a_right_half_drive[4],a_right_half_drive[3],a_right_half_drive[2],a_right_half_drive[1],a_right_half_drive[0]}
C {devices/lab_pin.sym} 120 750 0 0 {name=l292 lab=vdd}
C {devices/nmos4.sym} 400 750 0 0 {name=N40[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 440 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 750 0 0 {name=l293 lab=a_right_half[6],a_right_half[5],a_right_half[4],a_right_half[3],a_right_half[2],a_right_half[1],a_right_half[0]}
C {devices/lab_pin.sym} 420 720 0 0 {name=l294 lab=a_right_half_drive[6],a_right_half_drive[5],a_right_half_drive[4],a_right_half_drive[3],a_right_half_drive[2],a_right_half_drive[1],a_right_half_drive[0]}
C {devices/lab_pin.sym} 420 780 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l296 lab=vss}
C {devices/res.sym} 700 750 0 0 {name=R16[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
T {second half of the lane pitch} 720 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 720 0 0 {name=l297 lab=a_right_half_drive[6],a_right_half_drive[5],a_right_half_drive[4],a_right_half_drive[3],a_right_half_drive[2],a_right_half_drive[1],a_right_half_drive[0]}
C {devices/lab_pin.sym} 700 780 0 0 {name=l298 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1]}
C {devices/capa.sym} 800 750 0 0 {name=C54[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 800 720 0 0 {name=l299 lab=a_right_half_drive[6],a_right_half_drive[5],a_right_half_drive[4],a_right_half_drive[3],a_right_half_drive[2],a_right_half_drive[1],a_right_half_drive[0]}
C {devices/lab_pin.sym} 800 780 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 900 750 0 0 {name=C55[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 900 720 0 0 {name=l301 lab=a_right[7],a_right[6],a_right[5],a_right[4],a_right[3],a_right[2],a_right[1]}
C {devices/lab_pin.sym} 900 780 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 1000 750 0 0 {name=C56[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l303 lab=a_right_half[6],a_right_half[5],a_right_half[4],a_right_half[3],a_right_half[2],a_right_half[1],a_right_half[0]}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 1100 750 0 0 {name=C57[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l305 lab=a_right_half_drive[6],a_right_half_drive[5],a_right_half_drive[4],a_right_half_drive[3],a_right_half_drive[2],a_right_half_drive[1],a_right_half_drive[0]}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l306 lab=vss}
C {devices/pmos4.sym} 100 1050 0 0 {name=N41[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 140 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l307 lab=b_left_half[6],b_left_half[5],b_left_half[4],b_left_half[3],b_left_half[2],b_left_half[1],b_left_half[0]}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l309 lab=b_left_half_drive[6],b_left_half_drive[5],b_left_half_drive[4],b_left_half_drive[3],b_left_half_drive[2],b_left_half_drive[1],b_left_half_drive[0]}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l310 lab=vdd}
C {devices/nmos4.sym} 400 1050 0 0 {name=N42[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 440 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l311 lab=b_left_half[6],b_left_half[5],b_left_half[4],b_left_half[3],b_left_half[2],b_left_half[1],b_left_half[0]}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l312 lab=b_left_half_drive[6],b_left_half_drive[5],b_left_half_drive[4],b_left_half_drive[3],b_left_half_drive[2],b_left_half_drive[1],b_left_half_drive[0]}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l314 lab=vss}
C {devices/res.sym} 700 1050 0 0 {name=R17[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
T {second half of the lane pitch} 720 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 1020 0 0 {name=l315 lab=b_left_half_drive[6],b_left_half_drive[5],b_left_half_drive[4],b_left_half_drive[3],b_left_half_drive[2],b_left_half_drive[1],b_left_half_drive[0]}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l316 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1]}
C {devices/capa.sym} 800 1050 0 0 {name=C58[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 800 1020 0 0 {name=l317 lab=b_left_half_drive[6],b_left_half_drive[5],b_left_half_drive[4],b_left_half_drive[3],b_left_half_drive[2],b_left_half_drive[1],b_left_half_drive[0]}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l318 lab=vss}
C {devices/capa.sym} 900 1050 0 0 {name=C59[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 900 1020 0 0 {name=l319 lab=b_left[7],b_left[6],b_left[5],b_left[4],b_left[3],b_left[2],b_left[1]}
C {devices/lab_pin.sym} 900 1080 0 0 {name=l320 lab=vss}
C {devices/capa.sym} 1000 1050 0 0 {name=C60[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 1020 0 0 {name=l321 lab=b_left_half[6],b_left_half[5],b_left_half[4],b_left_half[3],b_left_half[2],b_left_half[1],b_left_half[0]}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l322 lab=vss}
C {devices/capa.sym} 1100 1050 0 0 {name=C61[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l323 lab=b_left_half_drive[6],b_left_half_drive[5],b_left_half_drive[4],b_left_half_drive[3],b_left_half_drive[2],b_left_half_drive[1],b_left_half_drive[0]}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l324 lab=vss}
C {devices/pmos4.sym} 100 1350 0 0 {name=N43[6:0] model=pmos_lvt w=0 l=20n m=1 extra="nfin=42"}
T {as the first spine} 140 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l325 lab=b_right_half[6],b_right_half[5],b_right_half[4],b_right_half[3],b_right_half[2],b_right_half[1],b_right_half[0]}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 120 1380 0 0 {name=l327 lab=b_right_half_drive[6],b_right_half_drive[5],b_right_half_drive[4],b_right_half_drive[3],b_right_half_drive[2],b_right_half_drive[1],b_right_half_drive[0]}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l328 lab=vdd}
C {devices/nmos4.sym} 400 1350 0 0 {name=N44[6:0] model=nmos_lvt w=0 l=20n m=1 extra="nfin=32"}
T {as the first spine} 440 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l329 lab=b_right_half[6],b_right_half[5],b_right_half[4],b_right_half[3],b_right_half[2],b_right_half[1],b_right_half[0]}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l330 lab=b_right_half_drive[6],b_right_half_drive[5],b_right_half_drive[4],b_right_half_drive[3],b_right_half_drive[2],b_right_half_drive[1],b_right_half_drive[0]}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l332 lab=vss}
C {devices/res.sym} 700 1350 0 0 {name=R18[6:0] value=\{11.8619*25*rscale*cwire/0.15f\} m=1}
T {second half of the lane pitch} 720 1330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l333 lab=b_right_half_drive[6],b_right_half_drive[5],b_right_half_drive[4],b_right_half_drive[3],b_right_half_drive[2],b_right_half_drive[1],b_right_half_drive[0]}
C {devices/lab_pin.sym} 700 1380 0 0 {name=l334 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1]}
C {devices/capa.sym} 800 1350 0 0 {name=C62[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l335 lab=b_right_half_drive[6],b_right_half_drive[5],b_right_half_drive[4],b_right_half_drive[3],b_right_half_drive[2],b_right_half_drive[1],b_right_half_drive[0]}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 900 1350 0 0 {name=C63[6:0] value=\{0.176146f*25/2*cscale*cwire/0.15f\} m=1}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l337 lab=b_right[7],b_right[6],b_right[5],b_right[4],b_right[3],b_right[2],b_right[1]}
C {devices/lab_pin.sym} 900 1380 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 1000 1350 0 0 {name=C64[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l339 lab=b_right_half[6],b_right_half[5],b_right_half[4],b_right_half[3],b_right_half[2],b_right_half[1],b_right_half[0]}
C {devices/lab_pin.sym} 1000 1380 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 1100 1350 0 0 {name=C65[6:0] value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 1320 0 0 {name=l341 lab=b_right_half_drive[6],b_right_half_drive[5],b_right_half_drive[4],b_right_half_drive[3],b_right_half_drive[2],b_right_half_drive[1],b_right_half_drive[0]}
C {devices/lab_pin.sym} 1100 1380 0 0 {name=l342 lab=vss}
