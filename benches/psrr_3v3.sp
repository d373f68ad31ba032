* psrr_3v3: 1 MHz supply ripple at the output, 3.3 V range

.options klu

* 3.3 V range, started near regulation with stage 2 joined to VOUT
.param low_range=1 vstart=3.3 v2start=3.3

VDD vdd 0 sin({vdd} 50m 1meg 0.3u)
.include common/regulating.spice
.include common/ready_state.spice
.include common/psrr_window.spice
