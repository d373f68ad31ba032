* model: divider ratio, lag and load on VOUT

.options klu

* wake-up ramp on VOUT, 7 V/us to target, held, then a 1 % step at 100 us
* The hold is several times the slowest time constant of the chain beside its
* capacitors, about 15 us, so that the ratio is the static one even when the
* capacitors do not match the taps.
VRAMP ramp 0 PWL(0 0 0.2u 0 {0.2u + target/7.0*1u} {target} 100u {target} 100.001u {1.01*target})
RRAMP ramp vout 100
VIDIV vout vdiv 0
XDIV vdiv fb low vdd 0 divider

* FB loaded by the comparator's input, as in the divider bench
VSUP sup 0 {vdd}
RSUP sup vdd 1
VREF vref_src 0 {vref}
RREF vref_src vref 1k
XBBIAS sup 0 0 vdd vdd bias_on sky130_fd_sc_hd__buf_2

* range, low_range 0 for 5.0 V and 1 for 3.3 V
VLOW lowin 0 {low_range * vdd}
XBLOW lowin 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
XCMP fb vref bias_on pump above vdd 0 comparator
CPUMP pump 0 10f
CFB fb 0 5f

* start the chain at 0 V, its behavioural bodies find no operating point of their own
.ic v(vout)=0 v(vdiv)=0 v(fb)=0 v(xdiv.tap6)=0
+ v(xdiv.up1)=0 v(xdiv.up2)=0 v(xdiv.up3)=0 v(xdiv.up4)=0 v(xdiv.up5)=0 v(xdiv.up6)=0
+ v(xdiv.up7)=0 v(xdiv.up8)=0 v(xdiv.up9)=0 v(xdiv.up10)=0 v(xdiv.up11)=0 v(xdiv.up12)=0
+ v(xdiv.up13)=0 v(xdiv.up14)=0 v(xdiv.up15)=0 v(xdiv.up16)=0 v(xdiv.up17)=0 v(xdiv.up18)=0
+ v(xdiv.lo1)=0 v(xdiv.lo2)=0 v(xdiv.lo3)=0 v(xdiv.lo4)=0 v(xdiv.lo5)=0

.control
set num_threads=1
save v(vout) v(fb) i(vidiv)
tran 5n 100.1u

* ratio and current once settled
meas tran fb_end find v(fb) at=99.99u
meas tran vout_end find v(vout) at=99.99u
meas tran idiv_end find i(vidiv) at=99.99u
let ratio = fb_end / vout_end
let resistance = vout_end / idiv_end

* input current halfway up the ramp
meas tran idiv_ramp find i(vidiv) when v(vout)=2.5 rise=1
let slope = 7e6
let capacitance = (idiv_ramp - 2.5 / resistance) / slope

* ratio of the speed-up capacitors, 20 ns into the step
meas tran fb_step find v(fb) at=100.02u
meas tran vout_step find v(vout) at=100.02u
let ratio_fast = (fb_step - fb_end) / (vout_step - vout_end)
print ratio ratio_fast resistance capacitance

* ramp and its tail, for the fit of the lag
wrdata divider_vout.txt v(vout)
wrdata divider_fb.txt v(fb)
.endc
