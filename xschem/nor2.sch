v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=b}
C {devices/opin.sym} 0 -220 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=vss}
T {PULL-UP} 200 0 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 300 100 0 0 {name=N1 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series, so two fins each} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 320 100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l4 lab=stack}
C {devices/pmos4.sym} 600 100 0 0 {name=N2 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {as the first} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 620 100 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 620 70 0 0 {name=l7 lab=stack}
C {devices/lab_pin.sym} 620 130 0 0 {name=l8 lab=y}
T {PULL-DOWN} 200 250 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 300 350 0 0 {name=N3 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one fin, drives one flop input} 340 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 350 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 320 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 320 380 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 600 350 0 0 {name=N4 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {as the first} 640 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 350 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 620 350 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 320 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 620 380 0 0 {name=l16 lab=vss}
T {WIRE LOADS} 200 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 600 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 300 630 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l19 lab=stack}
C {devices/lab_pin.sym} 400 630 0 0 {name=l20 lab=vss}
