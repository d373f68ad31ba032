* noa_lift_core regulating at 20 uA, supply node vdd

.include ../../netlist/noa_lift_core.spice

.include sources.spice

* macro core, ABOVE loaded by the sequencer's input
XDUT vd 0 vout vref clk run pump_on bias_on disch above low noa_lift_core
XABOVE above 0 0 vd vd above_seq sky130_fd_sc_hd__buf_2

* output capacitor
CL vout 0 50p

* start near regulation, at vstart with stage 2 at v2start
.ic v(vout)={vstart} v(xdut.fb)=1.2 v(xdut.vin)={vdd}
+ v(xdut.xp0.v1)={2*vdd-0.1} v(xdut.xp0.v2)={v2start}
+ v(xdut.xp1.v1)={2*vdd-0.1} v(xdut.xp1.v2)={v2start}

* start the divider taps on the chain's own ratio
* Without them a mismatch sample at ff, 1.98 V and -40 C found a singular
* matrix inside a res_xhigh_po unit and fell back to a transient operating point.
.ic v(xdut.xdiv.up1)=1.4 v(xdut.xdiv.up2)=1.6 v(xdut.xdiv.up3)=1.8 v(xdut.xdiv.up4)=2
+ v(xdut.xdiv.up5)=2.2 v(xdut.xdiv.up6)=2.4 v(xdut.xdiv.up7)=2.6 v(xdut.xdiv.up8)=2.8
+ v(xdut.xdiv.up9)=3 v(xdut.xdiv.up10)=3.2 v(xdut.xdiv.up11)=3.4 v(xdut.xdiv.up12)=3.6
+ v(xdut.xdiv.up13)=3.8 v(xdut.xdiv.up14)=4 v(xdut.xdiv.up15)=4.2 v(xdut.xdiv.up16)=4.4
+ v(xdut.xdiv.up17)=4.6 v(xdut.xdiv.up18)=4.8
+ v(xdut.xdiv.lo1)=0.2 v(xdut.xdiv.lo2)=0.4 v(xdut.xdiv.lo3)=0.6 v(xdut.xdiv.lo4)=0.8
+ v(xdut.xdiv.lo5)=1
