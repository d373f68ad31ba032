* divider on a wake-up ramp, comparator on FB

* wake-up ramp on VOUT, slope in V/us, to vfinal
.param tstart=0.2u tramp={vfinal/slope*1u}
VRAMP ramp 0 PWL(0 0 {tstart} 0 {tstart+tramp} {vfinal})
RRAMP ramp vout 100
CLOAD vout 0 50p

* divider, with an ammeter for its static current
VIDIV vout vdiv 0
XDIV vdiv fb low vdd 0 divider

* LOW from a kit buffer
VLOW low_src 0 {range_low*vdd}
XBLOW low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

.include divider_comparator.spice
.ic v(vdiv)=0
