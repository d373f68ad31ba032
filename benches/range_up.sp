* range_up: from 3.3 V regulation through a 3 us power-down back to 5.0 V

.options klu

.param range_start=1 range_end=0 pd_fall=3u stop=8u
.param vstart=3.3 v2start=3.3

.include common/range_change.spice
