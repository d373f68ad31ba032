* pd_3v3: power-down supply current with CLK running, RANGE high

.options klu

* RANGE high, so LOW follows it through power-down
.param range_high=1

.include common/pd_macro.spice
