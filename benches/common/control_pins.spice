* control pins through kit buffers

* RUN, PUMP_ON and BIAS_ON follow pins_on, DISCH follows pins_off
XBRUN pins_on 0 0 vd vd run sky130_fd_sc_hd__buf_2
XBPON pins_on 0 0 vd vd pump_on sky130_fd_sc_hd__buf_2
XBBIAS pins_on 0 0 vd vd bias_on sky130_fd_sc_hd__buf_2
XBDIS pins_off 0 0 vd vd disch sky130_fd_sc_hd__buf_2

* LOW follows range_in, low for the 5.0 V range and high for the 3.3 V range
XBLOW range_in 0 0 vd vd low sky130_fd_sc_hd__buf_2
