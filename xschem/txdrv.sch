v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 0 -350 0 0 {name=p2 lab=pad}
C {devices/iopin.sym} 0 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -450 0 0 {name=p4 lab=vss}
T {PRE-DRIVER} 80 -260 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 100 -150 0 0 {name=N1 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {small input load for the serialiser} 140 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 100 -50 0 0 {name=N2 model=nmos_lvt w=0 l=20n m=1 extra="nfin=3"}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l5 lab=d}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l6 lab=stage1}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 400 -150 0 0 {name=N3 model=pmos_lvt w=0 l=20n m=1 extra="nfin=20"}
T {fanout of five} 440 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l11 lab=stage2}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 400 -50 0 0 {name=N4 model=nmos_lvt w=0 l=20n m=1 extra="nfin=14"}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l14 lab=stage2}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 700 -150 0 0 {name=N5 model=pmos_lvt w=0 l=20n m=1 extra="nfin=96"}
T {drives the 1120 fins of the slices for 10 ps pad edges at ss} 740 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l17 lab=stage2}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l19 lab=gate}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l20 lab=vdd}
C {devices/nmos4.sym} 700 -50 0 0 {name=N6 model=nmos_lvt w=0 l=20n m=1 extra="nfin=68"}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l24 lab=vss}
T {SLICES} 1080 -260 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1100 -150 0 0 {name=N7 model=pmos_slvt w=0 l=20n m=1 extra="nfin=160"}
T {with R1, a quarter of 45 ohm pull-up at ss} 1140 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l27 lab=slice1}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 1100 -50 0 0 {name=N8 model=nmos_slvt w=0 l=20n m=1 extra="nfin=120"}
T {with R1, a quarter of 45 ohm pull-down at ss} 1140 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l30 lab=slice1}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l32 lab=vss}
C {devices/res.sym} 1250 -100 0 0 {name=R1 value=\{80*rscale\} m=1}
T {about half the slice impedance, for linearity} 1280 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1250 -130 0 0 {name=l33 lab=slice1}
C {devices/lab_pin.sym} 1250 -70 0 0 {name=l34 lab=pad}
C {devices/pmos4.sym} 1500 -150 0 0 {name=N9 model=pmos_slvt w=0 l=20n m=1 extra="nfin=160"}
T {same as N7} 1540 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l37 lab=slice2}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l38 lab=vdd}
C {devices/nmos4.sym} 1500 -50 0 0 {name=N10 model=nmos_slvt w=0 l=20n m=1 extra="nfin=120"}
T {same as N8} 1540 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l40 lab=slice2}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l42 lab=vss}
C {devices/res.sym} 1650 -100 0 0 {name=R2 value=\{80*rscale\} m=1}
T {same as R1} 1680 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1650 -130 0 0 {name=l43 lab=slice2}
C {devices/lab_pin.sym} 1650 -70 0 0 {name=l44 lab=pad}
C {devices/pmos4.sym} 1900 -150 0 0 {name=N11 model=pmos_slvt w=0 l=20n m=1 extra="nfin=160"}
T {same as N7} 1940 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l45 lab=gate}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l47 lab=slice3}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l48 lab=vdd}
C {devices/nmos4.sym} 1900 -50 0 0 {name=N12 model=nmos_slvt w=0 l=20n m=1 extra="nfin=120"}
T {same as N8} 1940 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l49 lab=gate}
C {devices/lab_pin.sym} 1920 -80 0 0 {name=l50 lab=slice3}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l52 lab=vss}
C {devices/res.sym} 2050 -100 0 0 {name=R3 value=\{80*rscale\} m=1}
T {same as R1} 2080 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2050 -130 0 0 {name=l53 lab=slice3}
C {devices/lab_pin.sym} 2050 -70 0 0 {name=l54 lab=pad}
C {devices/pmos4.sym} 2300 -150 0 0 {name=N13 model=pmos_slvt w=0 l=20n m=1 extra="nfin=160"}
T {same as N7} 2340 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l55 lab=gate}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l57 lab=slice4}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l58 lab=vdd}
C {devices/nmos4.sym} 2300 -50 0 0 {name=N14 model=nmos_slvt w=0 l=20n m=1 extra="nfin=120"}
T {same as N8} 2340 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l59 lab=gate}
C {devices/lab_pin.sym} 2320 -80 0 0 {name=l60 lab=slice4}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=l62 lab=vss}
C {devices/res.sym} 2450 -100 0 0 {name=R4 value=\{80*rscale\} m=1}
T {same as R1} 2480 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2450 -130 0 0 {name=l63 lab=slice4}
C {devices/lab_pin.sym} 2450 -70 0 0 {name=l64 lab=pad}
T {WIRE LOADS} 80 60 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 150 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l65 lab=stage1}
C {devices/lab_pin.sym} 100 180 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 250 150 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 250 120 0 0 {name=l67 lab=stage2}
C {devices/lab_pin.sym} 250 180 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 400 150 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 120 0 0 {name=l69 lab=gate}
C {devices/lab_pin.sym} 400 180 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 550 150 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 550 120 0 0 {name=l71 lab=slice1}
C {devices/lab_pin.sym} 550 180 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 700 150 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 120 0 0 {name=l73 lab=slice2}
C {devices/lab_pin.sym} 700 180 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 850 150 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 850 120 0 0 {name=l75 lab=slice3}
C {devices/lab_pin.sym} 850 180 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1000 150 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l77 lab=slice4}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1150 150 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1150 120 0 0 {name=l79 lab=pad}
C {devices/lab_pin.sym} 1150 180 0 0 {name=l80 lab=vss}
