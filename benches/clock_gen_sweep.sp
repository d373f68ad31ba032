* clock_gen_sweep: PUMP edges drifting across both CLK edges

.options klu

* Charge and current tolerances as in the macro's transients, which took
* 40 % off part 0 at ss_cold and moved its latest edge by 22 ps and its
* shortest pulse by 7 ps (design notes, charge and current tolerances).
.options chgtol=1e-13 abstol=1e-11

* RUN from the sequencer's flop, clocked through its OR gate with READY low
VPD pdin 0 pwl(0 {vdd} 13n {vdd} 13.1n 0)
XBPD pdin 0 0 vd vd pd sky130_fd_sc_hd__buf_2
XRESET pd 0 0 vd vd reset_b sky130_fd_sc_hd__clkinv_1
XGATE 0 clk pd 0 0 vd vd gated_clock sky130_fd_sc_hd__or3_1
XRUN gated_clock vd reset_b 0 0 vd vd run sky130_fd_sc_hd__dfrtp_1

* PUMP high for ten CLK half-periods and low for one, 25 ps later against CLK
* in every period, so that each of its edges meets the CLK rise and the CLK
* fall in turn and steps across each by 50 ps. Each part of the sweep is one
* run of 46 periods. Part 0 moves the PUMP edges from 1.1 ns before their CLK
* edge to 25 ps after it, part 1 from 50 ps to 1.175 ns after. Ten
* half-periods high let BOOST rise before every PUMP fall, so P1 meets the
* falls too.
.param periods=46
.param sweep_part={part}
.param offset={-1.1n + 25p * periods * sweep_part}
.csparam stop={60n + 110.025n * periods + 10n}
VPUMP pumpin 0 pulse(0 {vdd} {60n - 50p + offset} 100p 100p 99.9n 110.025n)
XBPUMP pumpin 0 0 vd vd pump sky130_fd_sc_hd__buf_2

* the 5.0 V range, so the top-stage phases follow P0 and P1
VLOW lowin 0 0
XBLOW lowin 0 0 vd vd low sky130_fd_sc_hd__buf_2

.include common/clock_gen_load.spice

.control
set num_threads=1
save v(clk) v(run) v(pump) v(boost) v(p0) v(p1) v(p0t) v(p1t) v(low)
tran 0.5n $&stop
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(run) v(pump) v(boost) v(p0) v(p1) v(p0t) v(p1t) v(low)
.endc
