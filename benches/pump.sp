* pump: open-loop strength of the half-pumps

.include ../netlist/half_pump.spice

* supply and clock
VDD vdd 0 {vdd}
RVDD vdd vd 1
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__buf_4
VON on 0 {vdd}
XBON on 0 0 vd vd on_b sky130_fd_sc_hd__buf_2

* both half-pumps from the clock generator, 25 uA load
XH vd vin on_b 0 cp_header
XCG clk on_b on_b p0 p1 boost vd 0 clock_gen
XP0 vin vout p0 vd 0 half_pump
XP1 vin vout p1 vd 0 half_pump
CL vout 0 5p
IL vout 0 25u

* half-pump 0 alone into 5.0 V
XH2 vd vin2 on_b 0 cp_header
XBP clk 0 0 vd vd q sky130_fd_sc_hd__buf_2
XQ vin2 vout2 q vd 0 half_pump
VOUT2 vout2 0 5.0

* charge flowing back out of VOUT, as a voltage to integrate
BREV reverse 0 v = max(-i(VOUT2), 0)

.ic v(vout)=5.4 v(xp0.v1)=3.4 v(xp0.v2)=5.0 v(xp1.v1)=3.4 v(xp1.v2)=5.0 v(xq.v1)=3.4 v(xq.v2)=5.0

.control
set num_threads=1
save v(vout) i(vout2) v(reverse) v(vin2) v(xq.a1) v(xq.b1) v(vout2) v(xq.a3) v(xq.b3) v(xq.v2)
+ @m.xq.x3.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xq.x3.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xq.x3.xmea.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xq.x3.xmeb.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.5n 1.6u
meas tran vout_25u avg v(vout) from=1.2u to=1.6u
meas tran iout_a avg i(vout2) from=1.2u to=1.6u
meas tran reverse_c integ v(reverse) from=1.2u to=1.6u
let packet_pc = iout_a * 10n * 1e12
let reverse_pct = 100 * reverse_c / (iout_a * 400n)
meas tran a1_min min v(xq.a1) from=1.2u to=1.6u
meas tran vin_mean avg v(vin2) from=1.2u to=1.6u
let undershoot_mv = (vin_mean - a1_min) * 1e3

* charge returned through the top stage's output PMOS and assist PMOS
* ngspice gives the size of a device's channel current, not its direction, so
* the direction comes from the voltage across the device.
let id_mpa = @m.xq.x3.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mpb = @m.xq.x3.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mea = @m.xq.x3.xmea.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_meb = @m.xq.x3.xmeb.msky130_fd_pr__pfet_g5v0d10v5[id]
let rev_out = abs(id_mpa)*pos(v(vout2) - v(xq.a3)) + abs(id_mpb)*pos(v(vout2) - v(xq.b3))
let rev_assist = abs(id_mea)*pos(v(xq.a3) - v(xq.v2)) + abs(id_meb)*pos(v(xq.b3) - v(xq.v2))
meas tran rev_out_c integ rev_out from=1.2u to=1.6u
meas tran rev_assist_c integ rev_assist from=1.2u to=1.6u
let output_reverse_pct = 100 * rev_out_c / (iout_a * 400n)
let assist_reverse_pct = 100 * rev_assist_c / (iout_a * 400n)
print vout_25u packet_pc reverse_pct output_reverse_pct assist_reverse_pct undershoot_mv
.endc
