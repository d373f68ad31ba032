* wake: start-up from power-down with the sequencer acting

* The sequencer is its gate-level netlist on the kit's cells. Any XSPICE
* instance in the deck, even an idle bridge, made ngspice take 2.5 times as
* many time points, which cost more than the sequencer's transistors.
.options klu

* 5.0 V range, which settles in about 6 us at ss_cold
.param range_high=0 stop=9.2u

.include common/wake_macro.spice
