* both half-pumps open loop, and half-pump 0 alone into a fixed VOUT

.include ../../netlist/half_pump.spice

* supply and clock
VDD vdd 0 {vdd}
RVDD vdd vd 1
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__buf_4
VON on 0 {vdd}
XBON on 0 0 vd vd on_b sky130_fd_sc_hd__buf_2

* range, low_range 0 for 5.0 V and 1 for 3.3 V
VLOW lowin 0 {low_range * vdd}
XBLOW lowin 0 0 vd vd low sky130_fd_sc_hd__buf_2

* both half-pumps from the clock generator, 25 uA load
XH vd vin on_b 0 cp_header
XCG clk on_b on_b low p0 p1 p0t p1t boost vd 0 clock_gen
XP0 vin vout p0 p0t low vd 0 half_pump
XP1 vin vout p1 p1t low vd 0 half_pump
CL vout 0 5p
IL vout 0 25u

* estimated wiring to the drivers of each phase
CW0 p0 0 7f
CW1 p1 0 7f
CW0T p0t 0 5f
CW1T p1t 0 5f

* half-pump 0 alone into vtarget, its top stage held high in the 3.3 V range
* Both phases come from OR gates, so that in the 5.0 V range the top stage moves
* with the others, as P0T does with P0.
XH2 vd vin2 on_b 0 cp_header
XBP clk 0 0 0 vd vd q sky130_fd_sc_hd__or2_2
XBPT clk low 0 0 vd vd qt sky130_fd_sc_hd__or2_2
XQ vin2 vout2 q qt low vd 0 half_pump
VOUT2 vout2 0 {vtarget}

* charge flowing back out of VOUT, as a voltage to integrate
BREV reverse 0 v = max(-i(VOUT2), 0)

.ic v(vout)={vstart} v(xp0.v1)=3.4 v(xp0.v2)={v2start} v(xp1.v1)=3.4 v(xp1.v2)={v2start}
+ v(xq.v1)=3.4 v(xq.v2)={v2start}

* Integrate by the gear method, because at 0.5 ns the trapezoidal rule rings on
* the plate edges and overstates the reverse share up to twelvefold. Gear at
* 0.2 ns is within 4% of the trapezoidal rule at 20 ps.
.options method=gear

.control
set num_threads=1
save v(vout) i(vout2) v(reverse) v(vin2) v(xq.a1)
tran 0.2n 1.6u
meas tran vout_25u avg v(vout) from=1.2u to=1.6u
meas tran iout_a avg i(vout2) from=1.2u to=1.6u
meas tran reverse_c integ v(reverse) from=1.2u to=1.6u
let packet_pc = iout_a * 10n * 1e12
let reverse_pct = 100 * reverse_c / (iout_a * 400n)
meas tran a1_min min v(xq.a1) from=1.2u to=1.6u
meas tran vin_mean avg v(vin2) from=1.2u to=1.6u
let undershoot_mv = (vin_mean - a1_min) * 1e3
print vout_25u packet_pc reverse_pct undershoot_mv
.endc
