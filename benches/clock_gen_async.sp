* clock_gen_async: PUMP edges at any time against CLK, with no breakpoints

* The comparator's PUMP edges are not breakpoints of the simulator, so in the
* macro's benches ngspice often takes a whole PUMP edge in one time step. This
* deck does the same on purpose: PUMP is a smooth square wave from a behavioural
* source, whose edges drift across every part of the CLK period, and the largest
* step is 0.5 ns as in the steady bench. The parameters tp (period, ns), k
* (steepness; 50 gives edges of about 0.3 ns, 10 about 1.5 ns) and t0 (offset,
* ns) choose the run.
.options klu

* clock generator on a supply of its own, everything else on the bench supply
VCG vcg 0 {vdd}
VDD vdd 0 {vdd}
RVDD vdd vd 1

* 50 MHz clock through a kit buffer
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__clkbuf_4

* RUN rises 0.5 ns after a CLK rise and stays high
VRUN runin 0 pwl(0 0 40.5n 0 40.6n {vdd})
XBRUN runin 0 0 vd vd run sky130_fd_sc_hd__buf_2

* PUMP with the estimated wire from the comparator
BPUMP pump 0 v = {vdd} * 0.5 * (1 + tanh({k} * sin(6.283185307 * (time - {t0} * 1e-9) / ({tp} * 1e-9))))
CWPUMP pump 0 20f

XDUT clk run pump p0 p1 boost vcg 0 clock_gen

* three drivers on each phase and their estimated wiring
XD00 p0 pa00 pb00 vd 0 cp_driver
XD01 p0 pa01 pb01 vd 0 cp_driver
XD02 p0 pa02 pb02 vd 0 cp_driver
XD10 p1 pa10 pb10 vd 0 cp_driver
XD11 p1 pa11 pb11 vd 0 cp_driver
XD12 p1 pa12 pb12 vd 0 cp_driver
CW0 p0 0 10f
CW1 p1 0 10f

.control
set num_threads=1
save v(clk) v(run) v(pump) v(boost) v(p0) v(p1)
tran 0.5n 2u
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(pump) v(boost) v(p0) v(p1)
.endc
