* macro from power-down release to regulation, sequencer acting

* Charge and current tolerances ten times the defaults, which took 43 % off a
* steady run at ss_cold and moved its mean by 0.01 mV and its ripple by
* 0.28 mV (design notes, sign-off cost).
.options chgtol=1e-13 abstol=1e-11

.include ../../netlist/noa_lift_core.spice
.include ../../build/rtl/wake_seq_gl.spice

* supply, reference and clock
VDD vdd 0 {vdd}
.include sources.spice

* power-down released at 0.2 us
VPD pdin 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0)
XBPD pdin 0 0 vd vd pd sky130_fd_sc_hd__buf_2

* sequencer and macro core, RANGE at range_high
VRANGE rangein 0 {range_high * vdd}
XBRANGE rangein 0 0 vd vd range sky130_fd_sc_hd__buf_2
XSEQ clk pd above run pump_on bias_on disch ready range low vd 0 wake_seq_gl
XDUT vd 0 vout vref clk run pump_on bias_on disch above low noa_lift_core

* photodiode load, 20 uA falling to zero below 0.3 V
CL vout 0 50p
BLOAD vout 0 i = 20u * min(1, max(0, v(vout) / 0.3))

.ic v(vout)=0 v(xdut.fb)=0

.csparam stop={stop}
.csparam final_from={stop - 1u}

.control
set num_threads=1
save v(vout) v(ready) v(clk) v(run) v(low) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t) v(xdut.xp0.xb.vh) v(xdut.xp0.xb.g)
tran 2n $&stop
meas tran t_ready_s when v(ready)=0.9 rise=1
meas tran vout_peak max v(vout) from=0.2u to=$&stop
meas tran vout_final avg v(vout) from=$&final_from to=$&stop
let t_ready = (t_ready_s - 0.2u) * 1e6
print t_ready vout_peak vout_final

* gate drive of half-pump 0's bypass switch, largest after release and at the end
let bypass_drive = v(xdut.xp0.xb.vh) - v(xdut.xp0.xb.g)
meas tran bypass_drive_max_v max bypass_drive from=0.2u to=$&stop
meas tran bypass_drive_v avg bypass_drive from=$&final_from to=$&stop
print bypass_drive_max_v bypass_drive_v
wrdata vout.txt v(vout)
wrdata ready.txt v(ready)

* phase edges against CLK, RUN, PUMP, BOOST and LOW, for the stray-edge count
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t) v(low)
.endc
