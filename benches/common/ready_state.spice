* control pins in the READY state and the 20 uA load

* hold the control pins by static buffers
VHI hi 0 {vdd}
XBRUN hi 0 0 vd vd run sky130_fd_sc_hd__buf_2
XBPON hi 0 0 vd vd pump_on sky130_fd_sc_hd__buf_2
XBBIAS hi 0 0 vd vd bias_on sky130_fd_sc_hd__buf_2
XBDIS 0 0 0 vd vd disch sky130_fd_sc_hd__buf_2

* photodiode load, 20 uA falling to zero below 0.3 V
BLOAD vout 0 i = 20u * min(1, max(0, v(vout) / 0.3))
