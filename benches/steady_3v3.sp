* steady_3v3: regulated output at 20 uA, 3.3 V range

.options klu

* 3.3 V range, started near regulation with stage 2 joined to VOUT
.param low_range=1 vstart=3.3 v2start=3.3

VDD vdd 0 {vdd}
.include common/regulating.spice
.include common/ready_state.spice
.include common/steady_window.spice
