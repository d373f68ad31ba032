* wake_3v3: start-up from power-down with the sequencer acting, 3.3 V range

* The sequencer is its gate-level netlist on the kit's cells. Any XSPICE
* instance in the deck, even an idle bridge, made ngspice take 2.5 times as
* many time points, which cost more than the sequencer's transistors.
.options klu

* 3.3 V range, RANGE high through power-down, which settles in about
* 3.6 us at ss_cold, so the run ends 3 us earlier than in the 5.0 V range
.param range_high=1 stop=6.2u

.include common/wake_macro.spice
