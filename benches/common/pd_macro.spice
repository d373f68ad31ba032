* macro held in power-down with CLK running

.include ../../netlist/noa_lift_core.spice
.include ../../build/rtl/wake_seq_gl.spice

* macro supply, measured
VDD vdd 0 {vdd}
RVDD vdd vd 1

* the link logic's own supply drives CLK and PD
VBENCH vb 0 {vdd}
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vb vb clk sky130_fd_sc_hd__clkbuf_4
VPD pdin 0 {vdd}
XBPD pdin 0 0 vb vb pd sky130_fd_sc_hd__buf_2
VREF vref_src 0 {vref}
RREF vref_src vref 1k

* sequencer as the kit's transistors, and the core, RANGE at range_high from the link logic
VRANGE rangein 0 {range_high * vdd}
XBRANGE rangein 0 0 vb vb range sky130_fd_sc_hd__buf_2
XSEQ clk pd above run pump_on bias_on disch ready range low vd 0 wake_seq_gl
XDUT vd 0 vout vref clk run pump_on bias_on disch above low noa_lift_core

* dark photodiode and output capacitor
CL vout 0 50p
BLOAD vout 0 i = 20u * min(1, max(0, v(vout) / 0.3))

.ic v(vout)=0 v(xdut.fb)=0

.save i(vdd)

* Hold the integration error of the clock-coupled charge below the leakage.
* With default tolerances the figure at -40 C reads a few nA either side of zero.
.option reltol=1e-4 chgtol=1e-16
* settle for 0.2 us, then average over 50 whole clock periods
.tran 1n 1.2u 0 0.2n
.meas tran idd_a avg i(vdd) from=0.2u to=1.2u
.meas tran idd param='-idd_a * 1e6'
