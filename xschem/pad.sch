v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} 0 -250 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p3 lab=vss}
C {devices/capa.sym} 100 -150 0 0 {name=C1 value=\{75f*cscale\} m=1}
T {junction of the diode to vdd} 130 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l2 lab=pad}
C {devices/capa.sym} 100 -50 0 0 {name=C2 value=\{75f*cscale\} m=1}
T {junction of the diode to vss} 130 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 300 -50 0 0 {name=C3 value=\{cwire\} m=1}
T {wire load} 330 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l6 lab=vss}
