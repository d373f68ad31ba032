* pd_pulse_3v3: a 20 ns power-down pulse in 3.3 V regulation

.options klu

* RANGE stays high, so LOW holds and nothing in the divider or pump switches
.param range_start=1 range_end=1 pd_fall=20n stop=3u
.param vstart=3.3 v2start=3.3

.include common/range_change.spice
