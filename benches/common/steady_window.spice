* steady window: 0.3 us settle and 2 us of regulation

.control
set num_threads=1
save v(vout) i(vdd) v(vdd) v(clk) v(run) v(low) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t)
tran 0.5n 2.3u
meas tran vout_start find v(vout) at=0.3u
meas tran vout_mean avg v(vout) from=0.3u to=2.3u
meas tran vout_max max v(vout) from=0.3u to=2.3u
meas tran vout_min min v(vout) from=0.3u to=2.3u
meas tran idd_a avg i(vdd) from=0.3u to=2.3u
meas tran vdd_v avg v(vdd) from=0.3u to=2.3u
let ripple_pp = (vout_max - vout_min) * 1e3
let idd = -idd_a * 1e6
let efficiency = 100 * vout_mean * 20e-6 / (vdd_v * -idd_a)
print vout_start vout_mean ripple_pp idd efficiency
wrdata vout.txt v(vout)

* phase edges against CLK, RUN, PUMP, BOOST and LOW, for the stray-edge count
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(xdut.pump) v(xdut.boost) v(xdut.p0) v(xdut.p1) v(xdut.p0t) v(xdut.p1t) v(low)
.endc
