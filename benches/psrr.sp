* psrr: 1 MHz supply ripple at the output

.options klu

* Bound the time step by the charge of the clock generator's latch nodes too.
* With the default chgtol a PUMP edge taken in one 0.5 ns step flipped a latch.
.options chgtol=1e-15

VDD vdd 0 sin({vdd} 50m 1meg 0.2u)
.include common/regulating.spice
.include common/ready_state.spice

.control
set num_threads=1
save v(vout)
tran 0.5n 4.2u
meas tran vout_start find v(vout) at=0.2u
print vout_start
wrdata vout.txt v(vout)
.endc
