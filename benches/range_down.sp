* range_down: from 5.0 V regulation through a 3 us power-down into the 3.3 V range

.options klu

* RANGE rises with PD, the case in which a switched divider would have kept
* the wrong charge on its capacitors
.param range_start=0 range_end=1 pd_fall=3u stop=8u
.param vstart=5.0 v2start={3*vdd-0.2}

.include common/range_change.spice
