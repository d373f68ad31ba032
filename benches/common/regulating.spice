* noa_lift_core regulating at 20 uA, supply node vdd

* Charge and current tolerances ten times the defaults, which took 43 % off a
* steady run at ss_cold and moved its mean by 0.01 mV and its ripple by
* 0.28 mV (design notes, sign-off cost).
.options chgtol=1e-13 abstol=1e-11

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
.ic v(xdut.xdiv.tap6)={6*vstart/25}
+ v(xdut.xdiv.up1)={7*vstart/25} v(xdut.xdiv.up2)={8*vstart/25} v(xdut.xdiv.up3)={9*vstart/25} v(xdut.xdiv.up4)={10*vstart/25}
+ v(xdut.xdiv.up5)={11*vstart/25} v(xdut.xdiv.up6)={12*vstart/25} v(xdut.xdiv.up7)={13*vstart/25} v(xdut.xdiv.up8)={14*vstart/25}
+ v(xdut.xdiv.up9)={15*vstart/25} v(xdut.xdiv.up10)={16*vstart/25} v(xdut.xdiv.up11)={17*vstart/25} v(xdut.xdiv.up12)={18*vstart/25}
+ v(xdut.xdiv.up13)={19*vstart/25} v(xdut.xdiv.up14)={20*vstart/25} v(xdut.xdiv.up15)={21*vstart/25} v(xdut.xdiv.up16)={22*vstart/25}
+ v(xdut.xdiv.up17)={23*vstart/25} v(xdut.xdiv.up18)={24*vstart/25} v(xdut.xdiv.lo1)={1*vstart/25} v(xdut.xdiv.lo2)={2*vstart/25}
+ v(xdut.xdiv.lo3)={3*vstart/25} v(xdut.xdiv.lo4)={4*vstart/25} v(xdut.xdiv.lo5)={5*vstart/25}
