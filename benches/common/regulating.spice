* noa_lift_core regulating at 20 uA, supply node vdd

.include ../../netlist/noa_lift_core.spice

.include sources.spice

* macro core, ABOVE loaded by the sequencer's input
XDUT vd 0 vout vref clk run pump_on bias_on disch above noa_lift_core
XABOVE above 0 0 vd vd above_seq sky130_fd_sc_hd__buf_2

* output capacitor
CL vout 0 50p

* start near regulation
.ic v(vout)=5.0 v(xdut.fb)=1.2 v(xdut.vin)={vdd}
+ v(xdut.xp0.v1)={2*vdd-0.1} v(xdut.xp0.v2)={3*vdd-0.2}
+ v(xdut.xp1.v1)={2*vdd-0.1} v(xdut.xp1.v2)={3*vdd-0.2}
