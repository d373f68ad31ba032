* macro through a power-down that may change the range, sequencer acting

* Charge and current tolerances ten times the defaults, which took 43 % off a
* steady run at ss_cold and moved its mean by 0.01 mV and its ripple by
* 0.28 mV (design notes, sign-off cost).
.options chgtol=1e-13 abstol=1e-11

* The deck starts at the rise of PD with every node at its regulation value in
* the range that LOW holds at first, because the sequencer's reset stops the
* pump, clock and comparator the moment PD rises. PD falls at pd_fall. RANGE
* starts at range_start and takes range_end 10 ns after the start, while PD is
* high and the LOW latch is open.
.include ../../netlist/noa_lift_core.spice
.include ../../build/rtl/wake_seq_gl.spice

* supply, reference and clock
VDD vdd 0 {vdd}
.include sources.spice

* power-down from the start to pd_fall
VPD pdin 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 0.2n} 0)
XBPD pdin 0 0 vd vd pd sky130_fd_sc_hd__buf_2

* sequencer and macro core
VRANGE rangein 0 pwl(0 {range_start * vdd} 10n {range_start * vdd} 10.1n {range_end * vdd})
XBRANGE rangein 0 0 vd vd range sky130_fd_sc_hd__buf_2
XSEQ clk pd above run pump_on bias_on disch ready range low vd 0 wake_seq_gl
XDUT vd 0 vout vref clk run pump_on bias_on disch above low noa_lift_core

* photodiode load, 20 uA falling to zero below 0.3 V
CL vout 0 50p
BLOAD vout 0 i = 20u * min(1, max(0, v(vout) / 0.3))

* regulation values of the first range
.ic v(vout)={vstart} v(xdut.fb)=1.2 v(xdut.vin)={vdd}
+ v(xdut.xp0.v1)={2*vdd-0.1} v(xdut.xp0.v2)={v2start}
+ v(xdut.xp1.v1)={2*vdd-0.1} v(xdut.xp1.v2)={v2start}

* divider taps on the chain's own ratio of the first range
* Without them a mismatch sample at ff, 1.98 V and -40 C found a singular
* matrix inside a res_xhigh_po unit and fell back to a transient operating point.
.ic v(xdut.xdiv.tap6)={6*vstart/25}
+ v(xdut.xdiv.up1)={7*vstart/25} v(xdut.xdiv.up2)={8*vstart/25} v(xdut.xdiv.up3)={9*vstart/25} v(xdut.xdiv.up4)={10*vstart/25}
+ v(xdut.xdiv.up5)={11*vstart/25} v(xdut.xdiv.up6)={12*vstart/25} v(xdut.xdiv.up7)={13*vstart/25} v(xdut.xdiv.up8)={14*vstart/25}
+ v(xdut.xdiv.up9)={15*vstart/25} v(xdut.xdiv.up10)={16*vstart/25} v(xdut.xdiv.up11)={17*vstart/25} v(xdut.xdiv.up12)={18*vstart/25}
+ v(xdut.xdiv.up13)={19*vstart/25} v(xdut.xdiv.up14)={20*vstart/25} v(xdut.xdiv.up15)={21*vstart/25} v(xdut.xdiv.up16)={22*vstart/25}
+ v(xdut.xdiv.up17)={23*vstart/25} v(xdut.xdiv.up18)={24*vstart/25} v(xdut.xdiv.lo1)={1*vstart/25} v(xdut.xdiv.lo2)={2*vstart/25}
+ v(xdut.xdiv.lo3)={3*vstart/25} v(xdut.xdiv.lo4)={4*vstart/25} v(xdut.xdiv.lo5)={5*vstart/25}

.csparam pd_fall={pd_fall}
.csparam stop={stop}

.control
set num_threads=1
save v(vout) v(ready) v(clk) v(run) v(low) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t)
tran 2n $&stop
meas tran t_ready_s when v(ready)=0.9 rise=1 td=$&pd_fall
meas tran vout_peak max v(vout) from=$&pd_fall to=$&stop
let t_ready = (t_ready_s - pd_fall) * 1e6
print t_ready vout_peak
wrdata vout.txt v(vout)

* phase edges against CLK, RUN, PUMP, BOOST and LOW, for the stray-edge count
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t) v(low)
.endc
