* divider tap selector, LOW changed at VOUT = 5.3 V

.options klu

* VOUT at 0 V for the power-down current, then at its 5.3 V maximum
VRAMP ramp 0 PWL(0 0 1.5u 0 2.5u 5.3)
RRAMP ramp vout 100
CLOAD vout 0 50p

* divider on its own supply ammeter
VIDD vdd vdd_div 0
XDIV vout fb low vdd_div 0 divider

* LOW high at 4 us and low again at 6 us, from a kit buffer
VLOW low_src 0 PWL(0 0 4u 0 4.01u {vdd} 6u {vdd} 6.01u 0)
XBLOW low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

.include common/divider_comparator.spice

.control
set num_threads=1
save v(vout) v(fb) v(low) i(vidd) v(xdiv.gate6) v(xdiv.gate9) v(xdiv.hold)
tran 2n 8u

* supply current and FB with VOUT at 0 V
meas tran idd_a avg i(vidd) from=0.5u to=1.5u
meas tran fb_off_v max v(fb) from=0.5u to=1.5u
let idd_off_na = idd_a*1e9
let fb_off_mv = fb_off_v*1000

* time from each LOW edge to the new switch gate at half of VOUT
meas tran t_low_rise find time when v(low)=0.9 rise=1
meas tran t_gate9 find time when v(xdiv.gate9)=2.65 rise=1
meas tran t_low_fall find time when v(low)=0.9 fall=1
meas tran t_gate6 find time when v(xdiv.gate6)=2.65 rise=2
let select_3v3_ns = (t_gate9 - t_low_rise)*1e9
let select_5v0_ns = (t_gate6 - t_low_fall)*1e9

* FB from each tap, the chain still settling from the 5.3 V step
meas tran fb_3v3_v find v(fb) at=5.9u
meas tran fb_5v0_v find v(fb) at=7.9u

print idd_off_na fb_off_mv select_3v3_ns select_5v0_ns fb_3v3_v fb_5v0_v
.endc
.end
