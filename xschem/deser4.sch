v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -400 -870 0 0 {name=p2 lab=l0}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=e0}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=d1}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=l1}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=e1}
C {devices/ipin.sym} -400 -720 0 0 {name=p7 lab=ckd}
C {devices/ipin.sym} -400 -690 0 0 {name=p8 lab=ckdb}
C {devices/ipin.sym} -400 -660 0 0 {name=p9 lab=rst}
C {devices/opin.sym} -200 -900 0 0 {name=p10 lab=out0}
C {devices/opin.sym} -200 -870 0 0 {name=p11 lab=out1}
C {devices/opin.sym} -200 -840 0 0 {name=p12 lab=out2}
C {devices/opin.sym} -200 -810 0 0 {name=p13 lab=out3}
C {devices/opin.sym} -200 -780 0 0 {name=p14 lab=out4}
C {devices/opin.sym} -200 -750 0 0 {name=p15 lab=out5}
C {devices/opin.sym} -200 -720 0 0 {name=p16 lab=out6}
C {devices/opin.sym} -200 -690 0 0 {name=p17 lab=out7}
C {devices/opin.sym} -200 -660 0 0 {name=p18 lab=out8}
C {devices/opin.sym} -200 -630 0 0 {name=p19 lab=out9}
C {devices/opin.sym} -200 -600 0 0 {name=p20 lab=out10}
C {devices/opin.sym} -200 -570 0 0 {name=p21 lab=out11}
C {devices/opin.sym} 0 -900 0 0 {name=p22 lab=out12}
C {devices/opin.sym} 0 -870 0 0 {name=p23 lab=out13}
C {devices/opin.sym} 0 -840 0 0 {name=p24 lab=out14}
C {devices/opin.sym} 0 -810 0 0 {name=p25 lab=out15}
C {devices/opin.sym} 0 -780 0 0 {name=p26 lab=out16}
C {devices/opin.sym} 0 -750 0 0 {name=p27 lab=out17}
C {devices/opin.sym} 0 -720 0 0 {name=p28 lab=out18}
C {devices/opin.sym} 0 -690 0 0 {name=p29 lab=out19}
C {devices/opin.sym} 0 -660 0 0 {name=p30 lab=out20}
C {devices/opin.sym} 0 -630 0 0 {name=p31 lab=out21}
C {devices/opin.sym} 0 -600 0 0 {name=p32 lab=out22}
C {devices/opin.sym} 0 -570 0 0 {name=p33 lab=out23}
C {devices/opin.sym} 0 -540 0 0 {name=p34 lab=ck2}
C {devices/iopin.sym} -400 -600 0 0 {name=p35 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p36 lab=vss}
T {D0 STREAM} 100 -200 0 0 0.3 0.3 {}
T {d0 and the votes of path 1 are sampled on the ckd rising edge by a latch that is open while ckd is low, which hands them to the ckdb shift register half a cycle later. A ckd flop there would leave negative slack at ss.} 100 -160 0 0 0.2 0.2 {}
C {kit/DLLx1_ASAP7_75t_R.sym} 200 0 0 0 {name=x10}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 200 60 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l102 lab=ckd}
C {devices/lab_pin.sym} 120 20 0 0 {name=l103 lab=d0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l104 lab=d0_held}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 0 0 0 {name=x11}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 500 60 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l107 lab=ckdb}
C {devices/lab_pin.sym} 420 20 0 0 {name=l108 lab=d0_held}
C {devices/lab_pin.sym} 580 0 0 0 {name=l109 lab=d0_shift0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 0 0 0 {name=x12}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 800 60 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l112 lab=ckdb}
C {devices/lab_pin.sym} 720 20 0 0 {name=l113 lab=d0_shift0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l114 lab=d0_shift1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 0 0 0 {name=x13}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l117 lab=ckdb}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l118 lab=d0_shift1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l119 lab=d0_shift2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 0 0 0 {name=x14}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l122 lab=ckdb}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l123 lab=d0_shift2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l124 lab=d0_shift3}
C {devices/pmos4.sym} 1700 -60 0 0 {name=N10 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l125 lab=d0_shift1}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l127 lab=d0_inv1}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l128 lab=vdd}
C {devices/nmos4.sym} 1700 60 0 0 {name=N11 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l129 lab=d0_shift1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l130 lab=d0_inv1}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l132 lab=vss}
C {devices/pmos4.sym} 1900 -60 0 0 {name=N12 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l133 lab=d0_shift3}
C {devices/lab_pin.sym} 1920 -90 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l135 lab=d0_inv3}
C {devices/lab_pin.sym} 1920 -60 0 0 {name=l136 lab=vdd}
C {devices/nmos4.sym} 1900 60 0 0 {name=N13 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l137 lab=d0_shift3}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l138 lab=d0_inv3}
C {devices/lab_pin.sym} 1920 90 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l140 lab=vss}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2200 0 0 0 {name=x15}
C {devices/lab_pin.sym} 2200 -60 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2200 60 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2120 -20 0 0 {name=l143 lab=ck2}
C {devices/lab_pin.sym} 2120 20 0 0 {name=l144 lab=d0_inv3}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l145 lab=out0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2500 0 0 0 {name=x16}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2500 60 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l148 lab=ck2}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l149 lab=d0_shift2}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l150 lab=out1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2800 0 0 0 {name=x17}
C {devices/lab_pin.sym} 2800 -60 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2800 60 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2720 -20 0 0 {name=l153 lab=ck2}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l154 lab=d0_inv1}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l155 lab=out2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 3100 0 0 0 {name=x18}
C {devices/lab_pin.sym} 3100 -60 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 3100 60 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3020 -20 0 0 {name=l158 lab=ck2}
C {devices/lab_pin.sym} 3020 20 0 0 {name=l159 lab=d0_shift0}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l160 lab=out3}
T {D1 STREAM} 100 240 0 0 0.3 0.3 {}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 400 0 0 {name=x21}
C {devices/lab_pin.sym} 500 340 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 500 460 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 420 380 0 0 {name=l207 lab=ckdb}
C {devices/lab_pin.sym} 420 420 0 0 {name=l208 lab=d1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l209 lab=d1_shift0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 400 0 0 {name=x22}
C {devices/lab_pin.sym} 800 340 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 800 460 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 720 380 0 0 {name=l212 lab=ckdb}
C {devices/lab_pin.sym} 720 420 0 0 {name=l213 lab=d1_shift0}
C {devices/lab_pin.sym} 880 400 0 0 {name=l214 lab=d1_shift1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 400 0 0 {name=x23}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l217 lab=ckdb}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l218 lab=d1_shift1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l219 lab=d1_shift2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 400 0 0 {name=x24}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l222 lab=ckdb}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l223 lab=d1_shift2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l224 lab=d1_shift3}
C {devices/pmos4.sym} 1700 340 0 0 {name=N20 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l225 lab=d1_shift1}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l227 lab=d1_inv1}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l228 lab=vdd}
C {devices/nmos4.sym} 1700 460 0 0 {name=N21 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l229 lab=d1_shift1}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l230 lab=d1_inv1}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1720 460 0 0 {name=l232 lab=vss}
C {devices/pmos4.sym} 1900 340 0 0 {name=N22 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 340 0 0 {name=l233 lab=d1_shift3}
C {devices/lab_pin.sym} 1920 310 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l235 lab=d1_inv3}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l236 lab=vdd}
C {devices/nmos4.sym} 1900 460 0 0 {name=N23 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 460 0 0 {name=l237 lab=d1_shift3}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l238 lab=d1_inv3}
C {devices/lab_pin.sym} 1920 490 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1920 460 0 0 {name=l240 lab=vss}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2200 400 0 0 {name=x25}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 2200 460 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 2120 380 0 0 {name=l243 lab=ck2}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l244 lab=d1_inv3}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l245 lab=out4}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2500 400 0 0 {name=x26}
C {devices/lab_pin.sym} 2500 340 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2500 460 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l248 lab=ck2}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l249 lab=d1_shift2}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l250 lab=out5}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2800 400 0 0 {name=x27}
C {devices/lab_pin.sym} 2800 340 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2800 460 0 0 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l253 lab=ck2}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l254 lab=d1_inv1}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l255 lab=out6}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 3100 400 0 0 {name=x28}
C {devices/lab_pin.sym} 3100 340 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 3100 460 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 3020 380 0 0 {name=l258 lab=ck2}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l259 lab=d1_shift0}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l260 lab=out7}
T {LATE VOTES OF PATH 0} 100 640 0 0 0.3 0.3 {}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 800 0 0 {name=x31}
C {devices/lab_pin.sym} 500 740 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 500 860 0 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 420 780 0 0 {name=l307 lab=ckdb}
C {devices/lab_pin.sym} 420 820 0 0 {name=l308 lab=l0}
C {devices/lab_pin.sym} 580 800 0 0 {name=l309 lab=l0_shift0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 800 0 0 {name=x32}
C {devices/lab_pin.sym} 800 740 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 800 860 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 720 780 0 0 {name=l312 lab=ckdb}
C {devices/lab_pin.sym} 720 820 0 0 {name=l313 lab=l0_shift0}
C {devices/lab_pin.sym} 880 800 0 0 {name=l314 lab=l0_shift1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 800 0 0 {name=x33}
C {devices/lab_pin.sym} 1100 740 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l316 lab=vdd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l317 lab=ckdb}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l318 lab=l0_shift1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l319 lab=l0_shift2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 800 0 0 {name=x34}
C {devices/lab_pin.sym} 1400 740 0 0 {name=l320 lab=vss}
C {devices/lab_pin.sym} 1400 860 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l322 lab=ckdb}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l323 lab=l0_shift2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l324 lab=l0_shift3}
C {devices/pmos4.sym} 1700 740 0 0 {name=N30 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l325 lab=l0_shift1}
C {devices/lab_pin.sym} 1720 710 0 0 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l327 lab=l0_inv1}
C {devices/lab_pin.sym} 1720 740 0 0 {name=l328 lab=vdd}
C {devices/nmos4.sym} 1700 860 0 0 {name=N31 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 860 0 0 {name=l329 lab=l0_shift1}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l330 lab=l0_inv1}
C {devices/lab_pin.sym} 1720 890 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1720 860 0 0 {name=l332 lab=vss}
C {devices/pmos4.sym} 1900 740 0 0 {name=N32 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l333 lab=l0_shift3}
C {devices/lab_pin.sym} 1920 710 0 0 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l335 lab=l0_inv3}
C {devices/lab_pin.sym} 1920 740 0 0 {name=l336 lab=vdd}
C {devices/nmos4.sym} 1900 860 0 0 {name=N33 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l337 lab=l0_shift3}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l338 lab=l0_inv3}
C {devices/lab_pin.sym} 1920 890 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1920 860 0 0 {name=l340 lab=vss}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2200 800 0 0 {name=x35}
C {devices/lab_pin.sym} 2200 740 0 0 {name=l341 lab=vss}
C {devices/lab_pin.sym} 2200 860 0 0 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l343 lab=ck2}
C {devices/lab_pin.sym} 2120 820 0 0 {name=l344 lab=l0_inv3}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l345 lab=out8}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2500 800 0 0 {name=x36}
C {devices/lab_pin.sym} 2500 740 0 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 2500 860 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l348 lab=ck2}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l349 lab=l0_shift2}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l350 lab=out9}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2800 800 0 0 {name=x37}
C {devices/lab_pin.sym} 2800 740 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 2800 860 0 0 {name=l352 lab=vdd}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l353 lab=ck2}
C {devices/lab_pin.sym} 2720 820 0 0 {name=l354 lab=l0_inv1}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l355 lab=out10}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 3100 800 0 0 {name=x38}
C {devices/lab_pin.sym} 3100 740 0 0 {name=l356 lab=vss}
C {devices/lab_pin.sym} 3100 860 0 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 3020 780 0 0 {name=l358 lab=ck2}
C {devices/lab_pin.sym} 3020 820 0 0 {name=l359 lab=l0_shift0}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l360 lab=out11}
T {EARLY VOTES OF PATH 0} 100 1040 0 0 0.3 0.3 {}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 1200 0 0 {name=x41}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l405 lab=vss}
C {devices/lab_pin.sym} 500 1260 0 0 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l407 lab=ckdb}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l408 lab=e0}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l409 lab=e0_shift0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 1200 0 0 {name=x42}
C {devices/lab_pin.sym} 800 1140 0 0 {name=l410 lab=vss}
C {devices/lab_pin.sym} 800 1260 0 0 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l412 lab=ckdb}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l413 lab=e0_shift0}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l414 lab=e0_shift1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 1200 0 0 {name=x43}
C {devices/lab_pin.sym} 1100 1140 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1100 1260 0 0 {name=l416 lab=vdd}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l417 lab=ckdb}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l418 lab=e0_shift1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l419 lab=e0_shift2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 1200 0 0 {name=x44}
C {devices/lab_pin.sym} 1400 1140 0 0 {name=l420 lab=vss}
C {devices/lab_pin.sym} 1400 1260 0 0 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 1320 1180 0 0 {name=l422 lab=ckdb}
C {devices/lab_pin.sym} 1320 1220 0 0 {name=l423 lab=e0_shift2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l424 lab=e0_shift3}
C {devices/pmos4.sym} 1700 1140 0 0 {name=N40 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 1140 0 0 {name=l425 lab=e0_shift1}
C {devices/lab_pin.sym} 1720 1110 0 0 {name=l426 lab=vdd}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l427 lab=e0_inv1}
C {devices/lab_pin.sym} 1720 1140 0 0 {name=l428 lab=vdd}
C {devices/nmos4.sym} 1700 1260 0 0 {name=N41 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 1280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l429 lab=e0_shift1}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l430 lab=e0_inv1}
C {devices/lab_pin.sym} 1720 1290 0 0 {name=l431 lab=vss}
C {devices/lab_pin.sym} 1720 1260 0 0 {name=l432 lab=vss}
C {devices/pmos4.sym} 1900 1140 0 0 {name=N42 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l433 lab=e0_shift3}
C {devices/lab_pin.sym} 1920 1110 0 0 {name=l434 lab=vdd}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l435 lab=e0_inv3}
C {devices/lab_pin.sym} 1920 1140 0 0 {name=l436 lab=vdd}
C {devices/nmos4.sym} 1900 1260 0 0 {name=N43 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 1280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 1260 0 0 {name=l437 lab=e0_shift3}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l438 lab=e0_inv3}
C {devices/lab_pin.sym} 1920 1290 0 0 {name=l439 lab=vss}
C {devices/lab_pin.sym} 1920 1260 0 0 {name=l440 lab=vss}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2200 1200 0 0 {name=x45}
C {devices/lab_pin.sym} 2200 1140 0 0 {name=l441 lab=vss}
C {devices/lab_pin.sym} 2200 1260 0 0 {name=l442 lab=vdd}
C {devices/lab_pin.sym} 2120 1180 0 0 {name=l443 lab=ck2}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l444 lab=e0_inv3}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l445 lab=out12}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2500 1200 0 0 {name=x46}
C {devices/lab_pin.sym} 2500 1140 0 0 {name=l446 lab=vss}
C {devices/lab_pin.sym} 2500 1260 0 0 {name=l447 lab=vdd}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l448 lab=ck2}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l449 lab=e0_shift2}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l450 lab=out13}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2800 1200 0 0 {name=x47}
C {devices/lab_pin.sym} 2800 1140 0 0 {name=l451 lab=vss}
C {devices/lab_pin.sym} 2800 1260 0 0 {name=l452 lab=vdd}
C {devices/lab_pin.sym} 2720 1180 0 0 {name=l453 lab=ck2}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l454 lab=e0_inv1}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l455 lab=out14}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 3100 1200 0 0 {name=x48}
C {devices/lab_pin.sym} 3100 1140 0 0 {name=l456 lab=vss}
C {devices/lab_pin.sym} 3100 1260 0 0 {name=l457 lab=vdd}
C {devices/lab_pin.sym} 3020 1180 0 0 {name=l458 lab=ck2}
C {devices/lab_pin.sym} 3020 1220 0 0 {name=l459 lab=e0_shift0}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l460 lab=out15}
T {LATE VOTES OF PATH 1} 100 1440 0 0 0.3 0.3 {}
C {kit/DLLx1_ASAP7_75t_R.sym} 200 1600 0 0 {name=x50}
C {devices/lab_pin.sym} 200 1540 0 0 {name=l500 lab=vss}
C {devices/lab_pin.sym} 200 1660 0 0 {name=l501 lab=vdd}
C {devices/lab_pin.sym} 120 1580 0 0 {name=l502 lab=ckd}
C {devices/lab_pin.sym} 120 1620 0 0 {name=l503 lab=l1}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l504 lab=l1_held}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 1600 0 0 {name=x51}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l505 lab=vss}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l506 lab=vdd}
C {devices/lab_pin.sym} 420 1580 0 0 {name=l507 lab=ckdb}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l508 lab=l1_held}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l509 lab=l1_shift0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 1600 0 0 {name=x52}
C {devices/lab_pin.sym} 800 1540 0 0 {name=l510 lab=vss}
C {devices/lab_pin.sym} 800 1660 0 0 {name=l511 lab=vdd}
C {devices/lab_pin.sym} 720 1580 0 0 {name=l512 lab=ckdb}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l513 lab=l1_shift0}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l514 lab=l1_shift1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 1600 0 0 {name=x53}
C {devices/lab_pin.sym} 1100 1540 0 0 {name=l515 lab=vss}
C {devices/lab_pin.sym} 1100 1660 0 0 {name=l516 lab=vdd}
C {devices/lab_pin.sym} 1020 1580 0 0 {name=l517 lab=ckdb}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l518 lab=l1_shift1}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l519 lab=l1_shift2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 1600 0 0 {name=x54}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l520 lab=vss}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l521 lab=vdd}
C {devices/lab_pin.sym} 1320 1580 0 0 {name=l522 lab=ckdb}
C {devices/lab_pin.sym} 1320 1620 0 0 {name=l523 lab=l1_shift2}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l524 lab=l1_shift3}
C {devices/pmos4.sym} 1700 1540 0 0 {name=N50 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 1540 0 0 {name=l525 lab=l1_shift1}
C {devices/lab_pin.sym} 1720 1510 0 0 {name=l526 lab=vdd}
C {devices/lab_pin.sym} 1720 1570 0 0 {name=l527 lab=l1_inv1}
C {devices/lab_pin.sym} 1720 1540 0 0 {name=l528 lab=vdd}
C {devices/nmos4.sym} 1700 1660 0 0 {name=N51 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 1680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 1660 0 0 {name=l529 lab=l1_shift1}
C {devices/lab_pin.sym} 1720 1630 0 0 {name=l530 lab=l1_inv1}
C {devices/lab_pin.sym} 1720 1690 0 0 {name=l531 lab=vss}
C {devices/lab_pin.sym} 1720 1660 0 0 {name=l532 lab=vss}
C {devices/pmos4.sym} 1900 1540 0 0 {name=N52 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 1540 0 0 {name=l533 lab=l1_shift3}
C {devices/lab_pin.sym} 1920 1510 0 0 {name=l534 lab=vdd}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l535 lab=l1_inv3}
C {devices/lab_pin.sym} 1920 1540 0 0 {name=l536 lab=vdd}
C {devices/nmos4.sym} 1900 1660 0 0 {name=N53 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 1680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 1660 0 0 {name=l537 lab=l1_shift3}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l538 lab=l1_inv3}
C {devices/lab_pin.sym} 1920 1690 0 0 {name=l539 lab=vss}
C {devices/lab_pin.sym} 1920 1660 0 0 {name=l540 lab=vss}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2200 1600 0 0 {name=x55}
C {devices/lab_pin.sym} 2200 1540 0 0 {name=l541 lab=vss}
C {devices/lab_pin.sym} 2200 1660 0 0 {name=l542 lab=vdd}
C {devices/lab_pin.sym} 2120 1580 0 0 {name=l543 lab=ck2}
C {devices/lab_pin.sym} 2120 1620 0 0 {name=l544 lab=l1_inv3}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l545 lab=out16}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2500 1600 0 0 {name=x56}
C {devices/lab_pin.sym} 2500 1540 0 0 {name=l546 lab=vss}
C {devices/lab_pin.sym} 2500 1660 0 0 {name=l547 lab=vdd}
C {devices/lab_pin.sym} 2420 1580 0 0 {name=l548 lab=ck2}
C {devices/lab_pin.sym} 2420 1620 0 0 {name=l549 lab=l1_shift2}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l550 lab=out17}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2800 1600 0 0 {name=x57}
C {devices/lab_pin.sym} 2800 1540 0 0 {name=l551 lab=vss}
C {devices/lab_pin.sym} 2800 1660 0 0 {name=l552 lab=vdd}
C {devices/lab_pin.sym} 2720 1580 0 0 {name=l553 lab=ck2}
C {devices/lab_pin.sym} 2720 1620 0 0 {name=l554 lab=l1_inv1}
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l555 lab=out18}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 3100 1600 0 0 {name=x58}
C {devices/lab_pin.sym} 3100 1540 0 0 {name=l556 lab=vss}
C {devices/lab_pin.sym} 3100 1660 0 0 {name=l557 lab=vdd}
C {devices/lab_pin.sym} 3020 1580 0 0 {name=l558 lab=ck2}
C {devices/lab_pin.sym} 3020 1620 0 0 {name=l559 lab=l1_shift0}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l560 lab=out19}
T {EARLY VOTES OF PATH 1} 100 1840 0 0 0.3 0.3 {}
C {kit/DLLx1_ASAP7_75t_R.sym} 200 2000 0 0 {name=x60}
C {devices/lab_pin.sym} 200 1940 0 0 {name=l600 lab=vss}
C {devices/lab_pin.sym} 200 2060 0 0 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 120 1980 0 0 {name=l602 lab=ckd}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l603 lab=e1}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l604 lab=e1_held}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 2000 0 0 {name=x61}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l605 lab=vss}
C {devices/lab_pin.sym} 500 2060 0 0 {name=l606 lab=vdd}
C {devices/lab_pin.sym} 420 1980 0 0 {name=l607 lab=ckdb}
C {devices/lab_pin.sym} 420 2020 0 0 {name=l608 lab=e1_held}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l609 lab=e1_shift0}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 2000 0 0 {name=x62}
C {devices/lab_pin.sym} 800 1940 0 0 {name=l610 lab=vss}
C {devices/lab_pin.sym} 800 2060 0 0 {name=l611 lab=vdd}
C {devices/lab_pin.sym} 720 1980 0 0 {name=l612 lab=ckdb}
C {devices/lab_pin.sym} 720 2020 0 0 {name=l613 lab=e1_shift0}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l614 lab=e1_shift1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 2000 0 0 {name=x63}
C {devices/lab_pin.sym} 1100 1940 0 0 {name=l615 lab=vss}
C {devices/lab_pin.sym} 1100 2060 0 0 {name=l616 lab=vdd}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l617 lab=ckdb}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l618 lab=e1_shift1}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l619 lab=e1_shift2}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 2000 0 0 {name=x64}
C {devices/lab_pin.sym} 1400 1940 0 0 {name=l620 lab=vss}
C {devices/lab_pin.sym} 1400 2060 0 0 {name=l621 lab=vdd}
C {devices/lab_pin.sym} 1320 1980 0 0 {name=l622 lab=ckdb}
C {devices/lab_pin.sym} 1320 2020 0 0 {name=l623 lab=e1_shift2}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l624 lab=e1_shift3}
C {devices/pmos4.sym} 1700 1940 0 0 {name=N60 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 1940 0 0 {name=l625 lab=e1_shift1}
C {devices/lab_pin.sym} 1720 1910 0 0 {name=l626 lab=vdd}
C {devices/lab_pin.sym} 1720 1970 0 0 {name=l627 lab=e1_inv1}
C {devices/lab_pin.sym} 1720 1940 0 0 {name=l628 lab=vdd}
C {devices/nmos4.sym} 1700 2060 0 0 {name=N61 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1740 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 2060 0 0 {name=l629 lab=e1_shift1}
C {devices/lab_pin.sym} 1720 2030 0 0 {name=l630 lab=e1_inv1}
C {devices/lab_pin.sym} 1720 2090 0 0 {name=l631 lab=vss}
C {devices/lab_pin.sym} 1720 2060 0 0 {name=l632 lab=vss}
C {devices/pmos4.sym} 1900 1940 0 0 {name=N62 model=pmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 1920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 1940 0 0 {name=l633 lab=e1_shift3}
C {devices/lab_pin.sym} 1920 1910 0 0 {name=l634 lab=vdd}
C {devices/lab_pin.sym} 1920 1970 0 0 {name=l635 lab=e1_inv3}
C {devices/lab_pin.sym} 1920 1940 0 0 {name=l636 lab=vdd}
C {devices/nmos4.sym} 1900 2060 0 0 {name=N63 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 2080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 2060 0 0 {name=l637 lab=e1_shift3}
C {devices/lab_pin.sym} 1920 2030 0 0 {name=l638 lab=e1_inv3}
C {devices/lab_pin.sym} 1920 2090 0 0 {name=l639 lab=vss}
C {devices/lab_pin.sym} 1920 2060 0 0 {name=l640 lab=vss}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2200 2000 0 0 {name=x65}
C {devices/lab_pin.sym} 2200 1940 0 0 {name=l641 lab=vss}
C {devices/lab_pin.sym} 2200 2060 0 0 {name=l642 lab=vdd}
C {devices/lab_pin.sym} 2120 1980 0 0 {name=l643 lab=ck2}
C {devices/lab_pin.sym} 2120 2020 0 0 {name=l644 lab=e1_inv3}
C {devices/lab_pin.sym} 2280 2000 0 0 {name=l645 lab=out20}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2500 2000 0 0 {name=x66}
C {devices/lab_pin.sym} 2500 1940 0 0 {name=l646 lab=vss}
C {devices/lab_pin.sym} 2500 2060 0 0 {name=l647 lab=vdd}
C {devices/lab_pin.sym} 2420 1980 0 0 {name=l648 lab=ck2}
C {devices/lab_pin.sym} 2420 2020 0 0 {name=l649 lab=e1_shift2}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l650 lab=out21}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 2800 2000 0 0 {name=x67}
C {devices/lab_pin.sym} 2800 1940 0 0 {name=l651 lab=vss}
C {devices/lab_pin.sym} 2800 2060 0 0 {name=l652 lab=vdd}
C {devices/lab_pin.sym} 2720 1980 0 0 {name=l653 lab=ck2}
C {devices/lab_pin.sym} 2720 2020 0 0 {name=l654 lab=e1_inv1}
C {devices/lab_pin.sym} 2880 2000 0 0 {name=l655 lab=out22}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 3100 2000 0 0 {name=x68}
C {devices/lab_pin.sym} 3100 1940 0 0 {name=l656 lab=vss}
C {devices/lab_pin.sym} 3100 2060 0 0 {name=l657 lab=vdd}
C {devices/lab_pin.sym} 3020 1980 0 0 {name=l658 lab=ck2}
C {devices/lab_pin.sym} 3020 2020 0 0 {name=l659 lab=e1_shift0}
C {devices/lab_pin.sym} 3180 2000 0 0 {name=l660 lab=out23}
T {RESET RETIMING AND DIVIDE BY FOUR} 100 2240 0 0 0.3 0.3 {}
T {Two flops on ckd take the asynchronous reset, so the divider always leaves reset on a known ckd edge.} 100 2200 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 500 2400 0 0 {name=x70}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l700 lab=vss}
C {devices/lab_pin.sym} 500 2460 0 0 {name=l701 lab=vdd}
C {devices/lab_pin.sym} 420 2380 0 0 {name=l702 lab=ckd}
C {devices/lab_pin.sym} 420 2420 0 0 {name=l703 lab=rst}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l704 lab=reset_n1}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 800 2400 0 0 {name=x71}
C {devices/lab_pin.sym} 800 2340 0 0 {name=l705 lab=vss}
C {devices/lab_pin.sym} 800 2460 0 0 {name=l706 lab=vdd}
C {devices/lab_pin.sym} 720 2380 0 0 {name=l707 lab=ckd}
C {devices/lab_pin.sym} 720 2420 0 0 {name=l708 lab=reset_n1}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l709 lab=reset_sync}
T {Johnson pair. Reset clears the second flop and the first follows, so the state is fixed one cycle into reset.} 1000 2280 0 0 0.2 0.2 {}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1100 2400 0 0 {name=x72}
C {devices/lab_pin.sym} 1100 2340 0 0 {name=l710 lab=vss}
C {devices/lab_pin.sym} 1100 2460 0 0 {name=l711 lab=vdd}
C {devices/lab_pin.sym} 1020 2380 0 0 {name=l712 lab=ckd}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l713 lab=count_y_n}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l714 lab=count_x_n}
C {kit/DFFHQNx1_ASAP7_75t_R.sym} 1400 2400 0 0 {name=x73}
C {devices/lab_pin.sym} 1400 2340 0 0 {name=l715 lab=vss}
C {devices/lab_pin.sym} 1400 2460 0 0 {name=l716 lab=vdd}
C {devices/lab_pin.sym} 1320 2380 0 0 {name=l717 lab=ckd}
C {devices/lab_pin.sym} 1320 2420 0 0 {name=l718 lab=count_y_next}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l719 lab=count_y_n}
C {devices/pmos4.sym} 1700 2340 0 0 {name=N70 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series against one flop input} 1740 2320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 2340 0 0 {name=l720 lab=count_x_n}
C {devices/lab_pin.sym} 1720 2310 0 0 {name=l721 lab=vdd}
C {devices/lab_pin.sym} 1720 2370 0 0 {name=l722 lab=count_pull}
C {devices/lab_pin.sym} 1720 2340 0 0 {name=l723 lab=vdd}
C {devices/pmos4.sym} 1700 2440 0 0 {name=N71 model=pmos_rvt w=0 l=20n m=1 extra="nfin=2"}
T {two in series against one flop input} 1740 2420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 2440 0 0 {name=l724 lab=reset_sync}
C {devices/lab_pin.sym} 1720 2410 0 0 {name=l725 lab=count_pull}
C {devices/lab_pin.sym} 1720 2470 0 0 {name=l726 lab=count_y_next}
C {devices/lab_pin.sym} 1720 2440 0 0 {name=l727 lab=vdd}
C {devices/nmos4.sym} 1900 2340 0 0 {name=N72 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 2320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 2340 0 0 {name=l728 lab=count_x_n}
C {devices/lab_pin.sym} 1920 2310 0 0 {name=l729 lab=count_y_next}
C {devices/lab_pin.sym} 1920 2370 0 0 {name=l730 lab=vss}
C {devices/lab_pin.sym} 1920 2340 0 0 {name=l731 lab=vss}
C {devices/nmos4.sym} 1900 2440 0 0 {name=N73 model=nmos_rvt w=0 l=20n m=1 extra="nfin=1"}
T {one flop input} 1940 2420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 2440 0 0 {name=l732 lab=reset_sync}
C {devices/lab_pin.sym} 1920 2410 0 0 {name=l733 lab=count_y_next}
C {devices/lab_pin.sym} 1920 2470 0 0 {name=l734 lab=vss}
C {devices/lab_pin.sym} 1920 2440 0 0 {name=l735 lab=vss}
T {WORD CLOCK DRIVER} 2200 2240 0 0 0.3 0.3 {}
T {The output register samples the ckdb shift register on this clock. With 14 fins the edge took 55 ps at tt and the register caught bits as they shifted, so keep it sharp and early.} 2200 2200 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2200 2340 0 0 {name=N74 model=pmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {light load on the counter flop} 2240 2320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 2340 0 0 {name=l736 lab=count_y_n}
C {devices/lab_pin.sym} 2220 2310 0 0 {name=l737 lab=vdd}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l738 lab=ck2_drive1}
C {devices/lab_pin.sym} 2220 2340 0 0 {name=l739 lab=vdd}
C {devices/nmos4.sym} 2200 2460 0 0 {name=N75 model=nmos_lvt w=0 l=20n m=1 extra="nfin=4"}
T {light load on the counter flop} 2240 2480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 2460 0 0 {name=l740 lab=count_y_n}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l741 lab=ck2_drive1}
C {devices/lab_pin.sym} 2220 2490 0 0 {name=l742 lab=vss}
C {devices/lab_pin.sym} 2220 2460 0 0 {name=l743 lab=vss}
C {devices/pmos4.sym} 2400 2340 0 0 {name=N76 model=pmos_lvt w=0 l=20n m=1 extra="nfin=16"}
T {taper of four} 2440 2320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 2340 0 0 {name=l744 lab=ck2_drive1}
C {devices/lab_pin.sym} 2420 2310 0 0 {name=l745 lab=vdd}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l746 lab=ck2_drive2}
C {devices/lab_pin.sym} 2420 2340 0 0 {name=l747 lab=vdd}
C {devices/nmos4.sym} 2400 2460 0 0 {name=N77 model=nmos_lvt w=0 l=20n m=1 extra="nfin=16"}
T {taper of four} 2440 2480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 2460 0 0 {name=l748 lab=ck2_drive1}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l749 lab=ck2_drive2}
C {devices/lab_pin.sym} 2420 2490 0 0 {name=l750 lab=vss}
C {devices/lab_pin.sym} 2420 2460 0 0 {name=l751 lab=vss}
C {devices/pmos4.sym} 2600 2340 0 0 {name=N78 model=pmos_lvt w=0 l=20n m=1 extra="nfin=64"}
T {about 45 fF of flop clocks; a sharp edge keeps the output register clear of the shift register} 2640 2320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 2340 0 0 {name=l752 lab=ck2_drive2}
C {devices/lab_pin.sym} 2620 2310 0 0 {name=l753 lab=vdd}
C {devices/lab_pin.sym} 2620 2370 0 0 {name=l754 lab=ck2}
C {devices/lab_pin.sym} 2620 2340 0 0 {name=l755 lab=vdd}
C {devices/nmos4.sym} 2600 2460 0 0 {name=N79 model=nmos_lvt w=0 l=20n m=1 extra="nfin=64"}
T {about 45 fF of flop clocks; a sharp edge keeps the output register clear of the shift register} 2640 2480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 2460 0 0 {name=l756 lab=ck2_drive2}
C {devices/lab_pin.sym} 2620 2430 0 0 {name=l757 lab=ck2}
C {devices/lab_pin.sym} 2620 2490 0 0 {name=l758 lab=vss}
C {devices/lab_pin.sym} 2620 2460 0 0 {name=l759 lab=vss}
T {WIRE LOADS} 100 2820 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 2900 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 2870 0 0 {name=l800 lab=d0_held}
C {devices/lab_pin.sym} 100 2930 0 0 {name=l801 lab=vss}
C {devices/capa.sym} 200 2900 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l802 lab=l1_held}
C {devices/lab_pin.sym} 200 2930 0 0 {name=l803 lab=vss}
C {devices/capa.sym} 300 2900 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 2870 0 0 {name=l804 lab=e1_held}
C {devices/lab_pin.sym} 300 2930 0 0 {name=l805 lab=vss}
C {devices/capa.sym} 400 2900 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 2870 0 0 {name=l806 lab=reset_n1}
C {devices/lab_pin.sym} 400 2930 0 0 {name=l807 lab=vss}
C {devices/capa.sym} 500 2900 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l808 lab=reset_sync}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l809 lab=vss}
C {devices/capa.sym} 600 2900 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 2870 0 0 {name=l810 lab=count_x_n}
C {devices/lab_pin.sym} 600 2930 0 0 {name=l811 lab=vss}
C {devices/capa.sym} 700 2900 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l812 lab=count_y_n}
C {devices/lab_pin.sym} 700 2930 0 0 {name=l813 lab=vss}
C {devices/capa.sym} 800 2900 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l814 lab=count_y_next}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l815 lab=vss}
C {devices/capa.sym} 900 2900 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 2870 0 0 {name=l816 lab=count_pull}
C {devices/lab_pin.sym} 900 2930 0 0 {name=l817 lab=vss}
C {devices/capa.sym} 1000 2900 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l818 lab=ck2_drive1}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l819 lab=vss}
C {devices/capa.sym} 1100 2900 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 2870 0 0 {name=l820 lab=ck2_drive2}
C {devices/lab_pin.sym} 1100 2930 0 0 {name=l821 lab=vss}
C {devices/capa.sym} 1200 2900 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 2870 0 0 {name=l822 lab=ck2}
C {devices/lab_pin.sym} 1200 2930 0 0 {name=l823 lab=vss}
C {devices/capa.sym} 100 3100 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 3070 0 0 {name=l824 lab=d0_shift0}
C {devices/lab_pin.sym} 100 3130 0 0 {name=l825 lab=vss}
C {devices/capa.sym} 200 3100 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 3070 0 0 {name=l826 lab=d0_shift1}
C {devices/lab_pin.sym} 200 3130 0 0 {name=l827 lab=vss}
C {devices/capa.sym} 300 3100 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 3070 0 0 {name=l828 lab=d0_shift2}
C {devices/lab_pin.sym} 300 3130 0 0 {name=l829 lab=vss}
C {devices/capa.sym} 400 3100 0 0 {name=C16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 3070 0 0 {name=l830 lab=d0_shift3}
C {devices/lab_pin.sym} 400 3130 0 0 {name=l831 lab=vss}
C {devices/capa.sym} 500 3100 0 0 {name=C17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 3070 0 0 {name=l832 lab=d0_inv1}
C {devices/lab_pin.sym} 500 3130 0 0 {name=l833 lab=vss}
C {devices/capa.sym} 600 3100 0 0 {name=C18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 3070 0 0 {name=l834 lab=d0_inv3}
C {devices/lab_pin.sym} 600 3130 0 0 {name=l835 lab=vss}
C {devices/capa.sym} 700 3100 0 0 {name=C19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 3070 0 0 {name=l836 lab=d1_shift0}
C {devices/lab_pin.sym} 700 3130 0 0 {name=l837 lab=vss}
C {devices/capa.sym} 800 3100 0 0 {name=C20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 3070 0 0 {name=l838 lab=d1_shift1}
C {devices/lab_pin.sym} 800 3130 0 0 {name=l839 lab=vss}
C {devices/capa.sym} 900 3100 0 0 {name=C21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 3070 0 0 {name=l840 lab=d1_shift2}
C {devices/lab_pin.sym} 900 3130 0 0 {name=l841 lab=vss}
C {devices/capa.sym} 1000 3100 0 0 {name=C22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 3070 0 0 {name=l842 lab=d1_shift3}
C {devices/lab_pin.sym} 1000 3130 0 0 {name=l843 lab=vss}
C {devices/capa.sym} 1100 3100 0 0 {name=C23 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 3070 0 0 {name=l844 lab=d1_inv1}
C {devices/lab_pin.sym} 1100 3130 0 0 {name=l845 lab=vss}
C {devices/capa.sym} 1200 3100 0 0 {name=C24 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 3070 0 0 {name=l846 lab=d1_inv3}
C {devices/lab_pin.sym} 1200 3130 0 0 {name=l847 lab=vss}
C {devices/capa.sym} 100 3300 0 0 {name=C25 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 3270 0 0 {name=l848 lab=l0_shift0}
C {devices/lab_pin.sym} 100 3330 0 0 {name=l849 lab=vss}
C {devices/capa.sym} 200 3300 0 0 {name=C26 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 3270 0 0 {name=l850 lab=l0_shift1}
C {devices/lab_pin.sym} 200 3330 0 0 {name=l851 lab=vss}
C {devices/capa.sym} 300 3300 0 0 {name=C27 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 3270 0 0 {name=l852 lab=l0_shift2}
C {devices/lab_pin.sym} 300 3330 0 0 {name=l853 lab=vss}
C {devices/capa.sym} 400 3300 0 0 {name=C28 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 3270 0 0 {name=l854 lab=l0_shift3}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l855 lab=vss}
C {devices/capa.sym} 500 3300 0 0 {name=C29 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 3270 0 0 {name=l856 lab=l0_inv1}
C {devices/lab_pin.sym} 500 3330 0 0 {name=l857 lab=vss}
C {devices/capa.sym} 600 3300 0 0 {name=C30 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 3270 0 0 {name=l858 lab=l0_inv3}
C {devices/lab_pin.sym} 600 3330 0 0 {name=l859 lab=vss}
C {devices/capa.sym} 700 3300 0 0 {name=C31 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 3270 0 0 {name=l860 lab=e0_shift0}
C {devices/lab_pin.sym} 700 3330 0 0 {name=l861 lab=vss}
C {devices/capa.sym} 800 3300 0 0 {name=C32 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 3270 0 0 {name=l862 lab=e0_shift1}
C {devices/lab_pin.sym} 800 3330 0 0 {name=l863 lab=vss}
C {devices/capa.sym} 900 3300 0 0 {name=C33 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 3270 0 0 {name=l864 lab=e0_shift2}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l865 lab=vss}
C {devices/capa.sym} 1000 3300 0 0 {name=C34 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 3270 0 0 {name=l866 lab=e0_shift3}
C {devices/lab_pin.sym} 1000 3330 0 0 {name=l867 lab=vss}
C {devices/capa.sym} 1100 3300 0 0 {name=C35 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 3270 0 0 {name=l868 lab=e0_inv1}
C {devices/lab_pin.sym} 1100 3330 0 0 {name=l869 lab=vss}
C {devices/capa.sym} 1200 3300 0 0 {name=C36 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 3270 0 0 {name=l870 lab=e0_inv3}
C {devices/lab_pin.sym} 1200 3330 0 0 {name=l871 lab=vss}
C {devices/capa.sym} 100 3500 0 0 {name=C37 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 3470 0 0 {name=l872 lab=l1_shift0}
C {devices/lab_pin.sym} 100 3530 0 0 {name=l873 lab=vss}
C {devices/capa.sym} 200 3500 0 0 {name=C38 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 3470 0 0 {name=l874 lab=l1_shift1}
C {devices/lab_pin.sym} 200 3530 0 0 {name=l875 lab=vss}
C {devices/capa.sym} 300 3500 0 0 {name=C39 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 3470 0 0 {name=l876 lab=l1_shift2}
C {devices/lab_pin.sym} 300 3530 0 0 {name=l877 lab=vss}
C {devices/capa.sym} 400 3500 0 0 {name=C40 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 3470 0 0 {name=l878 lab=l1_shift3}
C {devices/lab_pin.sym} 400 3530 0 0 {name=l879 lab=vss}
C {devices/capa.sym} 500 3500 0 0 {name=C41 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l880 lab=l1_inv1}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l881 lab=vss}
C {devices/capa.sym} 600 3500 0 0 {name=C42 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 3470 0 0 {name=l882 lab=l1_inv3}
C {devices/lab_pin.sym} 600 3530 0 0 {name=l883 lab=vss}
C {devices/capa.sym} 700 3500 0 0 {name=C43 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 3470 0 0 {name=l884 lab=e1_shift0}
C {devices/lab_pin.sym} 700 3530 0 0 {name=l885 lab=vss}
C {devices/capa.sym} 800 3500 0 0 {name=C44 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 3470 0 0 {name=l886 lab=e1_shift1}
C {devices/lab_pin.sym} 800 3530 0 0 {name=l887 lab=vss}
C {devices/capa.sym} 900 3500 0 0 {name=C45 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 3470 0 0 {name=l888 lab=e1_shift2}
C {devices/lab_pin.sym} 900 3530 0 0 {name=l889 lab=vss}
C {devices/capa.sym} 1000 3500 0 0 {name=C46 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 3470 0 0 {name=l890 lab=e1_shift3}
C {devices/lab_pin.sym} 1000 3530 0 0 {name=l891 lab=vss}
C {devices/capa.sym} 1100 3500 0 0 {name=C47 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 3470 0 0 {name=l892 lab=e1_inv1}
C {devices/lab_pin.sym} 1100 3530 0 0 {name=l893 lab=vss}
C {devices/capa.sym} 1200 3500 0 0 {name=C48 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 3470 0 0 {name=l894 lab=e1_inv3}
C {devices/lab_pin.sym} 1200 3530 0 0 {name=l895 lab=vss}
C {devices/capa.sym} 100 3700 0 0 {name=C49 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 3670 0 0 {name=l900 lab=out0}
C {devices/lab_pin.sym} 100 3730 0 0 {name=l901 lab=vss}
C {devices/capa.sym} 200 3700 0 0 {name=C50 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 3670 0 0 {name=l902 lab=out1}
C {devices/lab_pin.sym} 200 3730 0 0 {name=l903 lab=vss}
C {devices/capa.sym} 300 3700 0 0 {name=C51 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 3670 0 0 {name=l904 lab=out2}
C {devices/lab_pin.sym} 300 3730 0 0 {name=l905 lab=vss}
C {devices/capa.sym} 400 3700 0 0 {name=C52 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 3670 0 0 {name=l906 lab=out3}
C {devices/lab_pin.sym} 400 3730 0 0 {name=l907 lab=vss}
C {devices/capa.sym} 500 3700 0 0 {name=C53 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 3670 0 0 {name=l908 lab=out4}
C {devices/lab_pin.sym} 500 3730 0 0 {name=l909 lab=vss}
C {devices/capa.sym} 600 3700 0 0 {name=C54 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 3670 0 0 {name=l910 lab=out5}
C {devices/lab_pin.sym} 600 3730 0 0 {name=l911 lab=vss}
C {devices/capa.sym} 700 3700 0 0 {name=C55 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 3670 0 0 {name=l912 lab=out6}
C {devices/lab_pin.sym} 700 3730 0 0 {name=l913 lab=vss}
C {devices/capa.sym} 800 3700 0 0 {name=C56 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 3670 0 0 {name=l914 lab=out7}
C {devices/lab_pin.sym} 800 3730 0 0 {name=l915 lab=vss}
C {devices/capa.sym} 900 3700 0 0 {name=C57 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 3670 0 0 {name=l916 lab=out8}
C {devices/lab_pin.sym} 900 3730 0 0 {name=l917 lab=vss}
C {devices/capa.sym} 1000 3700 0 0 {name=C58 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 3670 0 0 {name=l918 lab=out9}
C {devices/lab_pin.sym} 1000 3730 0 0 {name=l919 lab=vss}
C {devices/capa.sym} 1100 3700 0 0 {name=C59 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 3670 0 0 {name=l920 lab=out10}
C {devices/lab_pin.sym} 1100 3730 0 0 {name=l921 lab=vss}
C {devices/capa.sym} 1200 3700 0 0 {name=C60 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 3670 0 0 {name=l922 lab=out11}
C {devices/lab_pin.sym} 1200 3730 0 0 {name=l923 lab=vss}
C {devices/capa.sym} 100 3900 0 0 {name=C61 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 100 3870 0 0 {name=l924 lab=out12}
C {devices/lab_pin.sym} 100 3930 0 0 {name=l925 lab=vss}
C {devices/capa.sym} 200 3900 0 0 {name=C62 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 3870 0 0 {name=l926 lab=out13}
C {devices/lab_pin.sym} 200 3930 0 0 {name=l927 lab=vss}
C {devices/capa.sym} 300 3900 0 0 {name=C63 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 3870 0 0 {name=l928 lab=out14}
C {devices/lab_pin.sym} 300 3930 0 0 {name=l929 lab=vss}
C {devices/capa.sym} 400 3900 0 0 {name=C64 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 3870 0 0 {name=l930 lab=out15}
C {devices/lab_pin.sym} 400 3930 0 0 {name=l931 lab=vss}
C {devices/capa.sym} 500 3900 0 0 {name=C65 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 3870 0 0 {name=l932 lab=out16}
C {devices/lab_pin.sym} 500 3930 0 0 {name=l933 lab=vss}
C {devices/capa.sym} 600 3900 0 0 {name=C66 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 3870 0 0 {name=l934 lab=out17}
C {devices/lab_pin.sym} 600 3930 0 0 {name=l935 lab=vss}
C {devices/capa.sym} 700 3900 0 0 {name=C67 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 700 3870 0 0 {name=l936 lab=out18}
C {devices/lab_pin.sym} 700 3930 0 0 {name=l937 lab=vss}
C {devices/capa.sym} 800 3900 0 0 {name=C68 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 3870 0 0 {name=l938 lab=out19}
C {devices/lab_pin.sym} 800 3930 0 0 {name=l939 lab=vss}
C {devices/capa.sym} 900 3900 0 0 {name=C69 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 3870 0 0 {name=l940 lab=out20}
C {devices/lab_pin.sym} 900 3930 0 0 {name=l941 lab=vss}
C {devices/capa.sym} 1000 3900 0 0 {name=C70 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 3870 0 0 {name=l942 lab=out21}
C {devices/lab_pin.sym} 1000 3930 0 0 {name=l943 lab=vss}
C {devices/capa.sym} 1100 3900 0 0 {name=C71 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 3870 0 0 {name=l944 lab=out22}
C {devices/lab_pin.sym} 1100 3930 0 0 {name=l945 lab=vss}
C {devices/capa.sym} 1200 3900 0 0 {name=C72 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 3870 0 0 {name=l946 lab=out23}
C {devices/lab_pin.sym} 1200 3930 0 0 {name=l947 lab=vss}
