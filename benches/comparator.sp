comparator block bench

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VLOGIC vlogic0 0 {vdd}
RLOGIC vlogic0 vlogic 1

* reference
VREF vref0 0 {vref}
RREF vref0 vref 1k

* feedback node
* The pattern is written in volts from the upper trip point, which VTRIP holds once the
* slow ramps have found it. Each sample then sees the same overdrives.
VPATTERN fbpat 0 DC 0 PWL(0 0 1n 0)
VTRIP fbsrc fbpat DC {vref}
RFB fbsrc fb 1k
XCFB fb 0 sky130_fd_pr__cap_mim_m3_1 W=91.2 L=91.2

* bias enable
VENABLE enable 0 DC {vdd}
XBIAS enable 0 0 vlogic vlogic bias_on sky130_fd_sc_hd__buf_2

* comparator and its loads
XDUT fb vref bias_on pump above vdd 0 comparator
XFLOP 0 pump 0 0 vlogic vlogic flop_q sky130_fd_sc_hd__dfxtp_1
CPUMP pump 0 10f
XSYNC above 0 0 vlogic vlogic above_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vsup) v(vdd) v(fb) v(vref) v(pump) v(above) i(vsup)

* find the static trip points
dc vpattern -20m 20m 5u
let half = v(vdd)[0]/2
set vmid = $&half
let supply = v(vsup)[0]
set supply = $&supply
let vref_level = v(vref)[0]
set vref_level = $&vref_level
meas dc fb_up find v(fb) when v(pump)=$vmid fall=1
set fb_up = $&fb_up
dc vpattern 20m -20m -5u
meas dc fb_down find v(fb) when v(pump)=$vmid rise=1
set fb_down = $&fb_down
let trip_up_mv = ($fb_up - $vref_level)*1e3
let trip_down_mv = ($fb_down - $vref_level)*1e3
let hyst_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv)/2
print trip_up_mv trip_down_mv hyst_mv offset_mv

* timing and current, with the pattern placed on the upper trip point
alter vtrip dc = $fb_up
alter @vpattern[pwl] = [ 0 8m 150n 8m 350n -12m 450n -12m 550n 8m 650n 8m 670n -12m 850n -1m 1050n -1m 1050.1n 51m 1050.9n 51m 1051n 2m 1300n 2m ]
alter @venable[pwl] = [ 0 $supply 1.3u $supply 1.301u 0 ]
tran 0.1n 4u 0 1n
meas tran t_fall_cross when v(fb)=$fb_down fall=1
meas tran t_fall_pump when v(pump)=$vmid rise=1
meas tran t_rise_cross when v(fb)=$fb_up rise=1
meas tran t_rise_pump when v(pump)=$vmid fall=1
meas tran t_step_cross when v(fb)=$fb_up rise=2
meas tran t_step_pump when v(pump)=$vmid fall=2
let delay_fall_ns = (t_fall_pump - t_fall_cross)*1e9
let delay_rise_ns = (t_rise_pump - t_rise_cross)*1e9
let delay_step_ns = (t_step_pump - t_step_cross)*1e9
meas tran idd_above avg i(vsup) from=100n to=150n
meas tran idd_below avg i(vsup) from=400n to=450n
let idd_ua = -1e6*(idd_above + idd_below - abs(idd_above - idd_below))/2
meas tran idd_off avg i(vsup) from=3.5u to=4u
let idd_off_na = -1e9*idd_off
meas tran pump_off_v avg v(pump) from=3.5u to=4u
meas tran fb_step find v(fb) at=1055n
let step_mv = (fb_step - $fb_up)*1e3
print step_mv
print delay_fall_ns delay_rise_ns delay_step_ns idd_ua idd_off_na pump_off_v
.endc
.end
