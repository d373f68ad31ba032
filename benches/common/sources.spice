* supply resistance, reference and clock of the macro

RVDD vdd vd 1
VREF vref_src 0 {vref}
RREF vref_src vref 1k
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__clkbuf_4
