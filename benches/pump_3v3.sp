* pump_3v3: open-loop strength of the half-pumps, 3.3 V range

.options klu

* 3.3 V range, two stages and the bypass
.param low_range=1 vtarget=3.3 vstart=3.6 v2start=3.6

.include common/pump_open_loop.spice
