* psrr: 1 MHz supply ripple at the output

.options klu

VDD vdd 0 sin({vdd} 50m 1meg 0.3u)
.include common/regulating.spice
.include common/ready_state.spice

.control
set num_threads=1
save v(vout) v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1)
tran 0.5n 4.3u
meas tran vout_start find v(vout) at=0.3u
print vout_start
wrdata vout.txt v(vout)

* phase edges against CLK, RUN, PUMP and BOOST, for the stray-edge count
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1)
.endc
