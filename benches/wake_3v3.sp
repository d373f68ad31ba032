* wake_3v3: start-up from power-down with the sequencer acting, 3.3 V range

* The sequencer is its gate-level netlist on the kit's cells. Any XSPICE
* instance in the deck, even an idle bridge, made ngspice take 2.5 times as
* many time points, which cost more than the sequencer's transistors.
.options klu

* 3.3 V range, RANGE high through power-down
.param range_high=1

.include common/wake_macro.spice
