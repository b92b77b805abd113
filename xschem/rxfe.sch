v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -500 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} 0 -450 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=cal}
C {devices/opin.sym} 0 -350 0 0 {name=p4 lab=sin}
C {devices/iopin.sym} 0 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=vss}
T {CAL INVERTER} 180 -560 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 200 -450 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static line} 240 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l1 lab=cal}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l3 lab=cal_bar}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 200 -330 0 0 {name=N2 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {static line} 240 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l5 lab=cal}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l6 lab=cal_bar}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l8 lab=vss}
T {PAD SWITCH} 480 -560 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 500 -450 0 0 {name=N3 model=nmos_slvt w=0 l=20n m=1 extra="nfin=24"}
T {with N4 under 500 ohm at mid-rail at ss} 540 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l9 lab=cal_bar}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l10 lab=pad}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l11 lab=sin}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l12 lab=vss}
C {devices/pmos4.sym} 500 -330 0 0 {name=N4 model=pmos_slvt w=0 l=20n m=1 extra="nfin=24"}
T {matched to N3 so the mid-rail conductance is shared} 540 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l13 lab=cal}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l14 lab=pad}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l15 lab=sin}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l16 lab=vdd}
T {REFERENCE SWITCH} 880 -560 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 900 -450 0 0 {name=N5 model=nmos_slvt w=0 l=20n m=1 extra="nfin=24"}
T {same as N3 so the slicer kickback sees the same source in calibration as in data} 940 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l17 lab=cal}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l18 lab=vref}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l19 lab=sin}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l20 lab=vss}
C {devices/pmos4.sym} 900 -330 0 0 {name=N6 model=pmos_slvt w=0 l=20n m=1 extra="nfin=24"}
T {matched to N4} 940 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l21 lab=cal_bar}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l22 lab=vref}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l23 lab=sin}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l24 lab=vdd}
T {WIRE LOAD} 180 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 -100 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l25 lab=cal_bar}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 300 -100 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l27 lab=sin}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l28 lab=vss}
