* supply rejection window: 0.3 us settle and four periods of 1 MHz

.control
set num_threads=1
save v(vout) v(clk) v(run) v(low) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t)
tran 0.5n 4.3u
meas tran vout_start find v(vout) at=0.3u
print vout_start
wrdata vout.txt v(vout)

* phase edges against CLK, RUN, PUMP, BOOST and LOW, for the stray-edge count
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t) v(low)
.endc
