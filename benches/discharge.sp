* discharge of VOUT

.options klu

* supply
VSUP sup 0 {vdd}
RSUP sup vdd 1

* DISCH from a kit buffer, rising at 0.2 us
VSTEP step 0 PWL(0 0 0.2u 0 0.2001u {vdd})
XBUF step 0 0 vdd vdd disch sky130_fd_sc_hd__buf_2

* VOUT at 5.0 V with its load and the divider on its 5.0 V tap
CLOAD vout 0 50p
XDIV vout fb 0 vdd 0 divider
XDIS vout disch 0 discharge

* comparator input and FB route, estimate
CFB fb 0 20f

* switch held off at 5.0 V for its leakage
XOFF 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
VHOLD hold 0 5.0
VILEAK hold vleak 0
XLEAK vleak off 0 discharge

* start VOUT and the divider chain charged, its behavioural bodies find no operating point of their own
.ic v(vout)=5.0 v(fb)=1.2 v(xdiv.tap6)=1.2
+ v(xdiv.up1)=1.4 v(xdiv.up2)=1.6 v(xdiv.up3)=1.8 v(xdiv.up4)=2 v(xdiv.up5)=2.2
+ v(xdiv.up6)=2.4 v(xdiv.up7)=2.6 v(xdiv.up8)=2.8 v(xdiv.up9)=3 v(xdiv.up10)=3.2
+ v(xdiv.up11)=3.4 v(xdiv.up12)=3.6 v(xdiv.up13)=3.8 v(xdiv.up14)=4 v(xdiv.up15)=4.2
+ v(xdiv.up16)=4.4 v(xdiv.up17)=4.6 v(xdiv.up18)=4.8
+ v(xdiv.lo1)=0.2 v(xdiv.lo2)=0.4 v(xdiv.lo3)=0.6 v(xdiv.lo4)=0.8 v(xdiv.lo5)=1

.control
set num_threads=1
save v(vout) v(disch) v(vdd) i(vileak)
tran 2n 6u

* VOUT before DISCH rises
meas tran vout_start find v(vout) at=0.19u

* DISCH edge to VOUT below 0.1 V
meas tran vdd_v find v(vdd) at=0.1u
let half = vdd_v/2
meas tran t_discharge_s trig v(disch) val=$&half rise=1 targ v(vout) val=0.1 fall=1
let t_discharge_us = t_discharge_s*1e6

* leakage of the held-off switch
meas tran ileak_a avg i(vileak) from=4u to=6u
let leak_na = ileak_a*1e9

print vout_start t_discharge_us leak_na
.endc
.end
