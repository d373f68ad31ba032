* divider wake-up ramp, 5.0 V range

.options klu

* LOW low selects tap6, FB = 0.24 x VOUT
.param vfinal=5.0 range_low=0 slope=7
.include common/divider_ramp.spice

.control
set num_threads=1
save v(vout) v(fb) i(vidiv) v(xdiv.tap6)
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

* selector delay, tap to FB over the tap's slope
meas tran t_late find time when v(vout)=4.9 rise=1
let selector_drop = v(xdiv.tap6) - v(fb)
meas tran selector_drop_v find selector_drop at=t_late
let selector_delay_ns = selector_drop_v/(0.24*7e-3)

* static ratio and current at the end
meas tran fb_end_v find v(fb) at=40u
meas tran vout_end_v find v(vout) at=40u
meas tran idiv_a find i(vidiv) at=40u
let ratio = fb_end_v/vout_end_v
let idiv_ua = idiv_a*1e6

print lag_ramp_v error_1us_mv error_5us_mv ratio idiv_ua selector_delay_ns
.endc
.end
