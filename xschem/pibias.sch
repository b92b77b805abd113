v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 300 -100 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} 0 -300 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 0 -250 0 0 {name=p3 lab=vss}
C {devices/res.sym} 120 -170 0 0 {name=R1 value=\{4k*rscale\} m=1}
T {tracks the load resistors, so the swing does not follow rscale} 150 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l2 lab=vbn}
C {devices/nmos4.sym} 100 -50 0 0 {name=N1 model=nmos_rvt w=0 l=20n m=1 extra="nfin=8"}
T {twice the unit tail, so a unit carries half the reference} 140 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 350 -50 0 0 {name=C1 value=\{50f*cscale\} m=1}
T {holds vbn against the kick of 32 tail gates; larger would delay the start-up past 1 ns at ss} 390 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 -80 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 350 -20 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 500 -50 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l10 lab=vss}
