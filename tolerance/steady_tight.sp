* steady_tight: the steady bench at a tight charge tolerance

.options klu

* 5.0 V range, started near regulation
.param low_range=0 vstart=5.0 v2start={3*vdd-0.2}

VDD vdd 0 {vdd}
.include ../benches/common/regulating.spice
.include ../benches/common/ready_state.spice
.include ../benches/common/steady_window.spice

* The last options of a deck stand, so these replace the macro's own.
.options chgtol=1e-16 abstol=1e-12
