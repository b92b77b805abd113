txdrv block bench
.include "$ROOT/build/channel/trace3.sp"

* SUPPLIES
vdd vdd 0 dc {vdd}
vmid mid 0 dc {vdd/2}

* OUTPUT RESISTANCE, d held high and low, pad forced about vdd/2
vhigh high 0 dc {vdd} ac 1
rhigh high dhigh 100
xup dhigh padup vdd 0 txdrv
vlow low 0 dc 0
rlow low dlow 100
xdown dlow paddown vdd 0 txdrv
vsenseup padup force dc 0
vsensedown paddown force dc 0
vstep force mid dc 0

* EDGES into the bump and the line seen first
vpulse pulse 0 pulse(0 {vdd} 50p 9p 9p 240p 500p)
rpulse pulse dedge 100
xedge dedge padedge vdd 0 txdrv
xbumpedge padedge vdd 0 pad
rline padedge mid 50

* ENERGY on PRBS7 into bump, channel and far bump
vdriver vdriver 0 dc {vdd}
vprbs prbs 0 pwl(0p 0 108p 0 117p {vdd} 170.5p {vdd} 179.5p 0 358p 0 367p {vdd} 608p {vdd} 617p 0 733p 0
+ 742p {vdd} 795.5p {vdd} 804.5p 0 983p 0 992p {vdd} 1045.5p {vdd} 1054.5p 0 1108p 0 1117p
+ {vdd} 1233p {vdd} 1242p 0 1358p 0 1367p {vdd} 1545.5p {vdd} 1554.5p 0 1608p 0 1617p {vdd}
+ 1670.5p {vdd} 1679.5p 0 1733p 0 1742p {vdd} 1795.5p {vdd} 1804.5p 0 1920.5p 0 1929.5p
+ {vdd} 2233p {vdd} 2242p 0 2295.5p 0 2304.5p {vdd} 2358p {vdd} 2367p 0)
rprbs prbs dprbs 100
xline dprbs near vdriver 0 txdrv
xbumpnear near vdd 0 pad
xtrace quiet1 near quiet3 far1 far far3 0 trace3
xbumpfar far vdd 0 pad
rquiet1 quiet1 0 50
rquiet3 quiet3 0 50
xbumpfar1 far1 vdd 0 pad
xbumpfar3 far3 vdd 0 pad

.control
set num_threads=1

* output resistance from two points 50 mV apart
dc vstep -0.025 0.025 0.05
let rout_up_ohm = 0.05/(i(vsenseup)[0] - i(vsenseup)[1])
let rout_down_ohm = 0.05/(i(vsensedown)[0] - i(vsensedown)[1])
echo "rout_up_ohm = $&rout_up_ohm"
echo "rout_down_ohm = $&rout_down_ohm"

* input capacitance, d held high
ac lin 1 1e9 1e9
let cin_ff = abs(imag(i(vhigh)/v(dhigh)))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"

tran 0.25p 2600p
meas tran supply avg v(vdriver) from=0 to=100p
meas tran high avg v(padedge) from=230p to=290p
meas tran low avg v(padedge) from=480p to=540p
let level20 = low + 0.2*(high - low)
let level80 = low + 0.8*(high - low)
let level50 = low + 0.5*(high - low)
meas tran rise20 when v(padedge)=$&level20 rise=1
meas tran rise80 when v(padedge)=$&level80 rise=1
meas tran fall80 when v(padedge)=$&level80 fall=1
meas tran fall20 when v(padedge)=$&level20 fall=1
meas tran input50 when v(dedge)=$&level50 rise=1
meas tran output50 when v(padedge)=$&level50 rise=1
let rise_ps = (rise80 - rise20)*1e12
let fall_ps = (fall20 - fall80)*1e12
let delay_ps = (output50 - input50)*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"

* 32 bits with 8 rising edges, shifted by the driver delay
meas tran charge integ i(vdriver) from=580p to=2580p
let energy_pj_bit = -charge*supply/32*1e12
echo "energy_pj_bit = $&energy_pj_bit"
.endc
.end
