* clock_gen_async: PUMP edges at any time against CLK, with no breakpoints

* The comparator's PUMP edges are not breakpoints of the simulator, so in the
* macro's benches ngspice often takes a whole PUMP edge in one time step. This
* deck does the same on purpose: PUMP is a smooth square wave from a behavioural
* source, whose edges drift across every part of the CLK period, and the largest
* step is 0.5 ns as in the steady bench. The parameters tp (period, ns), k
* (steepness; 50 gives edges of about 0.3 ns, 10 about 1.5 ns) and t0 (offset,
* ns) choose the run.
.options klu

* RUN rises 0.5 ns after a CLK rise and stays high
VRUN runin 0 pwl(0 0 40.5n 0 40.6n {vdd})
XBRUN runin 0 0 vd vd run sky130_fd_sc_hd__buf_2

* PUMP with the estimated wire from the comparator
BPUMP pump 0 v = {vdd} * 0.5 * (1 + tanh({k} * sin(6.283185307 * (time - {t0} * 1e-9) / ({tp} * 1e-9))))
CWPUMP pump 0 20f

* the 5.0 V range, so the top-stage phases follow P0 and P1
VLOW lowin 0 0
XBLOW lowin 0 0 vd vd low sky130_fd_sc_hd__buf_2

.include common/clock_gen_load.spice

.control
set num_threads=1
save v(clk) v(run) v(pump) v(boost) v(p0) v(p1) v(p0t) v(p1t) v(low)
tran 0.5n 2u
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(pump) v(boost) v(p0) v(p1) v(p0t) v(p1t) v(low)
.endc
