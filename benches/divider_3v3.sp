* divider wake-up ramp, 3.3 V range

.options klu

* LOW high selects up3, FB = 0.36 x VOUT, the lag read at 3.2 V
.param vfinal=3.3 range_low=1 slope=7 ratio=0.36 near=3.2
.include common/divider_ramp.spice
.include common/divider_ramp_window.spice
.end
