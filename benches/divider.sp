* divider wake-up ramp, 5.0 V range

.options klu

* LOW low selects tap6, FB = 0.24 x VOUT, the lag read at 4.9 V
.param vfinal=5.0 range_low=0 slope=7 ratio=0.24 near=4.9
.include common/divider_ramp.spice
.include common/divider_ramp_window.spice
.end
