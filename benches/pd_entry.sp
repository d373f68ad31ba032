* pd_entry: power-down entered from regulation, dark photodiode

.options klu

* 5.0 V range, started near regulation
.param vstart=5.0 v2start={3*vdd-0.2}

VDD vdd 0 {vdd}
.include common/regulating.spice

* control pins leave the READY state at 0.5 us
* The sequencer's asynchronous reset sets all four at once when PD rises, so
* they switch together here.
VON pins_on 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
VOFF pins_off 0 pwl(0 0 0.5u 0 0.5002u {vdd})
VRANGE range_in 0 0
.include common/control_pins.spice

* photodiode load, dark from power-down on
BLOAD vout 0 i = (time < 0.5u ? 20u : 0) * min(1, max(0, v(vout) / 0.3))

.control
set num_threads=1
save v(vout) v(disch) v(clk) v(run) v(low) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t)
tran 0.5n 5u
meas tran vout_start avg v(vout) from=0.3u to=0.5u
meas tran t_low_s when v(vout)=0.1 fall=1
let t_discharge = (t_low_s - 0.5u) * 1e6
print vout_start t_discharge

* phase edges against CLK, RUN, PUMP, BOOST and LOW, for the stray-edge count
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t) v(low)
.endc
