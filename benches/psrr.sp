* psrr: 1 MHz supply ripple at the output

.options klu

* 5.0 V range, started near regulation
.param low_range=0 vstart=5.0 v2start={3*vdd-0.2}

VDD vdd 0 sin({vdd} 50m 1meg 0.3u)
.include common/regulating.spice
.include common/ready_state.spice
.include common/psrr_window.spice
