* model: one half-pump open loop at two output voltages

.options klu

.include ../../netlist/half_pump.spice

* supply and clock, as in the pump bench
VDD vdd 0 {vdd}
RVDD vdd vd 1
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__buf_4
VON on 0 {vdd}
XBON on 0 0 vd vd on_b sky130_fd_sc_hd__buf_2
XBP clk 0 0 0 vd vd phase sky130_fd_sc_hd__or2_2

* range, low_range 0 for 5.0 V and 1 for 3.3 V, the top stage held high in the latter
VLOW lowin 0 {low_range * vdd}
XBLOW lowin 0 0 vd vd low sky130_fd_sc_hd__buf_2
XBPT clk low 0 0 vd vd phaset sky130_fd_sc_hd__or2_2

* half-pump at the lower voltage, with its own supply ammeter
VSLO vd vdlo 0
XHLO vdlo vinlo on_b 0 cp_header
XQLO vinlo voutlo phase phaset low vdlo 0 half_pump
VOUTLO voutlo 0 {vout_low}

* half-pump at the upper voltage
VSHI vd vdhi 0
XHHI vdhi vinhi on_b 0 cp_header
XQHI vinhi vouthi phase phaset low vdhi 0 half_pump
VOUTHI vouthi 0 {vout_high}

.ic v(xqlo.v1)=3.4 v(xqlo.v2)={target} v(xqhi.v1)=3.4 v(xqhi.v2)={target}

* Integrate by the gear method for the reason given in the pump bench.
.options method=gear

.control
set num_threads=1
save i(voutlo) i(vouthi) i(vslo) i(vshi) v(xqlo.pa2) v(vd)
tran 0.2n 1.6u
meas tran iout_low avg i(voutlo) from=1.2u to=1.6u
meas tran iout_high avg i(vouthi) from=1.2u to=1.6u
meas tran idd_low avg i(vslo) from=1.2u to=1.6u
meas tran idd_high avg i(vshi) from=1.2u to=1.6u

* plate levels halfway between edges, so that the edges' ringing stays out
* Stage 2's plate, because stage 3's is held still in the 3.3 V range.
meas tran plate_one find v(xqlo.pa2) at=1.505u
meas tran plate_two find v(xqlo.pa2) at=1.515u
meas tran vdd_level avg v(vd) from=1.2u to=1.6u
let swing = abs(plate_one - plate_two)
print iout_low iout_high idd_low idd_high swing vdd_level
.endc
