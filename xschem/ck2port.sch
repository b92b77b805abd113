v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -260 0 0 {name=p1 lab=a}
C {devices/opin.sym} 0 -220 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 0 -180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=vss}
T {TWO STAGES, NON-INVERTING} 200 0 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 300 100 0 0 {name=N1 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {fanout six into the output stage, eight fins of gate on ck2 as one register flop has} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 320 100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l4 lab=stage1}
C {devices/nmos4.sym} 600 100 0 0 {name=N2 model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {matches its pmos, lvt for a fast edge} 640 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 620 100 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 620 70 0 0 {name=l7 lab=stage1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 900 100 0 0 {name=N3 model=pmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {100 um of wire and the logic clock pin, about 20 fF, with an edge of about 60 ps at ss} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 100 0 0 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 920 130 0 0 {name=l12 lab=y}
C {devices/nmos4.sym} 1200 100 0 0 {name=N4 model=nmos_lvt w=0 l=20n m=1 extra="nfin=24"}
T {matches its pmos, lvt for a fast edge} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l16 lab=vss}
T {WIRE LOADS} 200 250 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 350 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 320 0 0 {name=l17 lab=stage1}
C {devices/lab_pin.sym} 300 380 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 400 350 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 400 380 0 0 {name=l20 lab=vss}
