* clock_gen on its supply with the drivers as its load

* clock generator on a supply of its own, everything else on the bench supply
VCG vcg 0 {vdd}
VDD vdd 0 {vdd}
RVDD vdd vd 1

* 50 MHz clock through a kit buffer
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__clkbuf_4

XDUT clk run pump low p0 p1 p0t p1t boost vcg 0 clock_gen

* drivers of stages 1 and 2 on each phase and of stage 3 on each top-stage
* phase, their plate outputs left open because the plates do not load the
* phase inputs
XD00 p0 pa00 pb00 vd 0 cp_driver
XD01 p0 pa01 pb01 vd 0 cp_driver
XD02 p0t pa02 pb02 vd 0 cp_driver
XD10 p1 pa10 pb10 vd 0 cp_driver
XD11 p1 pa11 pb11 vd 0 cp_driver
XD12 p1t pa12 pb12 vd 0 cp_driver

* estimated wiring to the drivers
CW0 p0 0 7f
CW1 p1 0 7f
CW0T p0t 0 5f
CW1T p1t 0 5f
