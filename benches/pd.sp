* pd: power-down supply current with CLK running

.options klu

* 5.0 V range
.param range_high=0

.include common/pd_macro.spice
