* pump: open-loop strength of the half-pumps

.options klu

* 5.0 V range, three stages
.param low_range=0 vtarget=5.0 vstart=5.4 v2start=5.0

.include common/pump_open_loop.spice
