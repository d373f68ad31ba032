* steady: regulated output at 20 uA

.options klu

* 5.0 V range, started near regulation
.param low_range=0 vstart=5.0 v2start={3*vdd-0.2}

VDD vdd 0 {vdd}
.include common/regulating.spice
.include common/ready_state.spice
.include common/steady_window.spice
