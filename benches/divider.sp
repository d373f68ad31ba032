* divider wake-up ramp

.options klu

.param tstart=0.2u tramp={5.0/7.0*1u}

* wake-up ramp on VOUT, 7 V/us to 5.0 V
VRAMP ramp 0 PWL(0 0 {tstart} 0 {tstart+tramp} 5.0)
RRAMP ramp vout 100
CLOAD vout 0 50p

* divider, with an ammeter for its static current
VIDIV vout vdiv 0
XDIV vdiv fb 0 divider

* comparator on FB, biased as in regulation
VSUP sup 0 {vdd}
RSUP sup vdd 1
VREF vref_src 0 {vref}
RREF vref_src vref 1k
VBIAS bias 0 {vdd}
XBBIAS bias 0 0 vdd vdd bias_on sky130_fd_sc_hd__buf_2
XCMP fb vref bias_on pump above vdd 0 comparator
CPUMP pump 0 10f

* FB route, estimate
CFB fb 0 5f

* start the resistor chain at 0 V, its behavioural bodies find no operating point of their own
.ic v(vout)=0 v(vdiv)=0 v(fb)=0
+ v(xdiv.up1)=0 v(xdiv.up2)=0 v(xdiv.up3)=0 v(xdiv.up4)=0 v(xdiv.up5)=0 v(xdiv.up6)=0
+ v(xdiv.up7)=0 v(xdiv.up8)=0 v(xdiv.up9)=0 v(xdiv.up10)=0 v(xdiv.up11)=0 v(xdiv.up12)=0
+ v(xdiv.up13)=0 v(xdiv.up14)=0 v(xdiv.up15)=0 v(xdiv.up16)=0 v(xdiv.up17)=0 v(xdiv.up18)=0
+ v(xdiv.lo1)=0 v(xdiv.lo2)=0 v(xdiv.lo3)=0 v(xdiv.lo4)=0 v(xdiv.lo5)=0

.control
set num_threads=1
save v(vout) v(fb) i(vidiv)
tran 2n 40u

* lag on the ramp and error after it
let error = v(fb)/0.24 - v(vout)
meas tran error_ramp_v find error when v(vout)=4.9 rise=1
let lag_ramp_v = -error_ramp_v
let ramp_end = 0.2u + 5.0/7.0*1u
let t_1us = ramp_end + 1u
let t_5us = ramp_end + 5u
meas tran error_1us_v find error at=$&t_1us
meas tran error_5us_v find error at=$&t_5us
let error_1us_mv = error_1us_v*1000
let error_5us_mv = error_5us_v*1000

* static ratio and current at the end
meas tran fb_end_v find v(fb) at=40u
meas tran vout_end_v find v(vout) at=40u
meas tran idiv_a find i(vidiv) at=40u
let ratio = fb_end_v/vout_end_v
let idiv_ua = idiv_a*1e6

print lag_ramp_v error_1us_mv error_5us_mv ratio idiv_ua
.endc
.end
