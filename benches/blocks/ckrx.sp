ckrx bench
* forwarded 8 GHz clock at two swings, each receiver on its own supply
vdd250 vdd250 0 {vdd}
vdd500 vdd500 0 {vdd}
vin250 source250 0 sin({vdd/2} 0.125 8e9 0 0 0)
vin500 source500 0 sin({vdd/2} 0.25 8e9 0 0 0)
rin250 source250 in250 50
rin500 source500 in500 50
xrx250 in250 out250 outb250 vdd250 0 ckrx
xrx500 in500 out500 outb500 vdd500 0 ckrx

* clock distribution across the link on each output
cout250 out250 0 {160f*cscale}
coutb250 outb250 0 {160f*cscale}
cout500 out500 0 {160f*cscale}
coutb500 outb500 0 {160f*cscale}

.param half={vdd/2} low={0.2*vdd} high={0.8*vdd}
.tran 1p 3n

* SWING 250 MV
.meas tran in_rise_250 when v(in250)=half rise=1 td=1.99n
.meas tran out_rise_250 when v(out250)=half rise=1 td=2.01n
.meas tran out_fall_250 when v(out250)=half fall=1 td=2.01n
.meas tran out_next_250 when v(out250)=half rise=2 td=2.01n
.meas tran outb_fall_250 when v(outb250)=half fall=1 td=2.01n
.meas tran outb_rise_250 when v(outb250)=half rise=1 td=2.01n
.meas tran outb_next_250 when v(outb250)=half fall=2 td=2.01n
.meas tran low_rise_250 when v(out250)=low rise=1 td=2.01n
.meas tran high_rise_250 when v(out250)=high rise=1 td=2.01n
.meas tran high_fall_250 when v(out250)=high fall=1 td=2.01n
.meas tran low_fall_250 when v(out250)=low fall=1 td=2.01n
.meas tran supply_250 avg i(vdd250) from=2n to=3n
.meas tran duty_out_250mv param='100*(out_fall_250-out_rise_250)/(out_next_250-out_rise_250)'
.meas tran duty_outb_250mv param='100*(outb_rise_250-outb_fall_250)/(outb_next_250-outb_fall_250)'
.meas tran delay_250mv_ps param='1e12*(out_rise_250-in_rise_250)'
.meas tran skew_rise_250mv_ps param='1e12*(outb_fall_250-out_rise_250)'
.meas tran skew_fall_250mv_ps param='1e12*(outb_rise_250-out_fall_250)'
.meas tran rise_250mv_ps param='1e12*(high_rise_250-low_rise_250)'
.meas tran fall_250mv_ps param='1e12*(low_fall_250-high_fall_250)'
.meas tran power_250mv_mw param='-1e3*vdd*supply_250'

* SWING 500 MV
.meas tran in_rise_500 when v(in500)=half rise=1 td=1.99n
.meas tran out_rise_500 when v(out500)=half rise=1 td=2.01n
.meas tran out_fall_500 when v(out500)=half fall=1 td=2.01n
.meas tran out_next_500 when v(out500)=half rise=2 td=2.01n
.meas tran outb_fall_500 when v(outb500)=half fall=1 td=2.01n
.meas tran outb_rise_500 when v(outb500)=half rise=1 td=2.01n
.meas tran outb_next_500 when v(outb500)=half fall=2 td=2.01n
.meas tran low_rise_500 when v(out500)=low rise=1 td=2.01n
.meas tran high_rise_500 when v(out500)=high rise=1 td=2.01n
.meas tran high_fall_500 when v(out500)=high fall=1 td=2.01n
.meas tran low_fall_500 when v(out500)=low fall=1 td=2.01n
.meas tran supply_500 avg i(vdd500) from=2n to=3n
.meas tran duty_out_500mv param='100*(out_fall_500-out_rise_500)/(out_next_500-out_rise_500)'
.meas tran duty_outb_500mv param='100*(outb_rise_500-outb_fall_500)/(outb_next_500-outb_fall_500)'
.meas tran delay_500mv_ps param='1e12*(out_rise_500-in_rise_500)'
.meas tran skew_rise_500mv_ps param='1e12*(outb_fall_500-out_rise_500)'
.meas tran skew_fall_500mv_ps param='1e12*(outb_rise_500-out_fall_500)'
.meas tran rise_500mv_ps param='1e12*(high_rise_500-low_rise_500)'
.meas tran fall_500mv_ps param='1e12*(low_fall_500-high_fall_500)'
.meas tran power_500mv_mw param='-1e3*vdd*supply_500'
.end
