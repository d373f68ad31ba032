* divider start-up, both ranges

.options klu

* VOUT from 0 V at 1 V/us, first with LOW low
.param vfinal=5.0 range_low=0 slope=1
.include common/divider_ramp.spice

.control
set num_threads=1
save v(vout) v(fb)

* 5.0 V range, FB while VOUT is below 0.8 V and below 4.85 V
tran 2n 5.5u
meas tran t_early find time when v(vout)=0.8 rise=1
meas tran fb_early_v max v(fb) from=0 to=t_early
meas tran vout_follow_v find v(vout) when v(fb)=0.2 rise=1
meas tran t_range find time when v(vout)=4.85 rise=1
meas tran fb_below_range_max_v max v(fb) from=0 to=t_range
let fb_early_mv = fb_early_v*1000
print fb_early_mv vout_follow_v fb_below_range_max_v

* 3.3 V range, FB while VOUT is below 0.8 V and below 3.201 V
alterparam vfinal=3.3
alterparam range_low=1
reset
tran 2n 3.8u
meas tran t_early_3v3 find time when v(vout)=0.8 rise=1
meas tran fb_early_3v3_v max v(fb) from=0 to=t_early_3v3
meas tran vout_follow_3v3_v find v(vout) when v(fb)=0.2 rise=1
meas tran t_range_3v3 find time when v(vout)=3.201 rise=1
meas tran fb_below_range_max_3v3_v max v(fb) from=0 to=t_range_3v3
let fb_early_3v3_mv = fb_early_3v3_v*1000
print fb_early_3v3_mv vout_follow_3v3_v fb_below_range_max_3v3_v
.endc
.end
