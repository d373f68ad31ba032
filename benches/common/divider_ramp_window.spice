* lag and tail on the ramp, selector delay, static ratio and current

* The selected tap is tap6 with LOW low and up3 with LOW high.
.csparam ratio={ratio}
.csparam near={near}
.csparam range_low={range_low}
.csparam ramp_end={tstart + tramp}
.csparam tap_slope={ratio * slope * 1e-3}

.control
set num_threads=1
save v(vout) v(fb) i(vidiv) v(xdiv.tap6) v(xdiv.up3)
tran 2n 40u

* lag on the ramp and error after it
let error = v(fb)/ratio - v(vout)
meas tran error_ramp_v find error when v(vout)=$&near rise=1
let lag_ramp_v = -error_ramp_v
let t_1us = ramp_end + 1u
let t_5us = ramp_end + 5u
meas tran error_1us_v find error at=$&t_1us
meas tran error_5us_v find error at=$&t_5us
let error_1us_mv = error_1us_v*1000
let error_5us_mv = error_5us_v*1000

* selector delay, tap to FB over the tap's slope in V/ns
meas tran t_late find time when v(vout)=$&near rise=1
let tap = v(xdiv.tap6)*(1 - range_low) + v(xdiv.up3)*range_low
let selector_drop = tap - v(fb)
meas tran selector_drop_v find selector_drop at=t_late
let selector_delay_ns = selector_drop_v/tap_slope

* static ratio and current at the end
meas tran fb_end_v find v(fb) at=40u
meas tran vout_end_v find v(vout) at=40u
meas tran idiv_a find i(vidiv) at=40u
let ratio = fb_end_v/vout_end_v
let idiv_ua = idiv_a*1e6

print lag_ramp_v error_1us_mv error_5us_mv ratio idiv_ua selector_delay_ns
.endc
