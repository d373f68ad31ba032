comparator block bench

.options klu

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VLOGIC vlogic0 0 {vdd}
RLOGIC vlogic0 vlogic 1

* reference
VREF vref0 0 {vref}
RREF vref0 vref 1k

* feedback node, 16.7 pF standing in for the speed-up capacitance that a tap of
* the divider carries, the selector's switch of under 1 kohm left out
* The pattern is written in volts from VTRIP, which holds VREF while the trip
* points are found and the upper trip point afterwards, so every sample sees the
* same overdrives.
VPATTERN fbpat 0 PWL(0 20m 100n 20m 100.1n 70m 100.9n 70m 101n 20m 0.2u 20m 4.2u -20m 4.4u -20m 8.4u 20m)
VTRIP fbsrc fbpat DC {vref}
RFB fbsrc fb 1k
XCFB fb 0 sky130_fd_pr__cap_mim_m3_1 W=91.2 L=91.2

* bias enable
VENABLE enable 0 PWL(0 {vdd} 1 {vdd})
XBIAS enable 0 0 vlogic vlogic bias_on sky130_fd_sc_hd__buf_2

* comparator and its loads: the clock generator's PUMP input, about 10 fF, and
* 20 fF of wire across VOUT, as in the macro
XDUT fb vref bias_on pump above vdd 0 comparator
XFLOP 0 pump 0 0 vlogic vlogic flop_q sky130_fd_sc_hd__dfxtp_1
CPUMP pump 0 30f
XSYNC above 0 0 vlogic vlogic above_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vsup) v(vdd) v(fb) v(vref) v(pump) i(vsup)

* coarse trip points on 0.01 mV/ns ramps, after a 50 mV source kick at 100 ns
* A DC sweep would find them directly, but in HSPICE compatibility mode every
* sweep point restarts the operating point and loses the hysteresis.
tran 1n 8.4u 0 20n
meas tran fb_before find v(fb) at=99n
meas tran fb_kicked find v(fb) at=102n
let kick = -1m + 50m*2.8m/(fb_kicked - fb_before)
set kick = $&kick
meas tran vdd_level avg v(vdd) from=100n to=200n
let half = vdd_level/2
set vmid = $&half
let supply = v(vsup)[0]
set supply = $&supply
meas tran vref_level avg v(vref) from=100n to=200n
set vref_level = $&vref_level
meas tran fb_down find v(fb) when v(pump)=$vmid rise=1
meas tran fb_up find v(fb) when v(pump)=$vmid fall=1
set fb_up = $&fb_up
let band = fb_down - fb_up
let down_start = band + 0.6m
let down_stop = band - 0.2m
set down_start = $&down_start
set down_stop = $&down_stop

* fine trip points on 0.0005 mV/ns ramps around the coarse ones
* The coarse points lie outside the true ones by the ramp lag, so each fine ramp
* starts 0.6 mV inside the band and ends 0.2 mV beyond the coarse point.
alter vtrip dc = $fb_up
alter @vpattern[pwl] = [ 0 1m 100n 1m 200n $down_start 1.8u $down_stop 1.9u -0.6m 3.5u 0.2m ]
tran 1n 3.5u 0 20n
meas tran fb_down find v(fb) when v(pump)=$vmid rise=1
set fb_down = $&fb_down
meas tran fb_up find v(fb) when v(pump)=$vmid fall=1
set fb_up = $&fb_up
let trip_up_mv = ($fb_up - $vref_level)*1e3
let trip_down_mv = ($fb_down - $vref_level)*1e3
let hyst_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv)/2
print trip_up_mv trip_down_mv hyst_mv offset_mv

* ramps, step and power-down, placed on the upper trip point
* 150-350 ns falls at 0.1 mV/ns, 450-550 ns rises at 0.2 mV/ns, and at 1050 ns FB
* steps from 1 mV below to 2 mV above the upper trip. The source is kicked for
* 0.8 ns, scaled from the response to the first kick, so that FB itself steps
* by 3 mV through the 1 kohm whatever the capacitor corner.
alter vtrip dc = $fb_up
alter @vpattern[pwl] = [ 0 8m 150n 8m 350n -12m 450n -12m 550n 8m 650n 8m 670n -12m 850n -1m 1050n -1m 1050.1n $kick 1050.9n $kick 1051n 2m 1300n 2m ]
alter @venable[pwl] = [ 0 $supply 1.3u $supply 1.301u 0 ]
tran 0.1n 4u 0 0.1n

* delays from the static trip points to PUMP at mid-supply
meas tran t_fall_cross when v(fb)=$fb_down fall=1
meas tran t_fall_pump when v(pump)=$vmid rise=1
meas tran t_rise_cross when v(fb)=$fb_up rise=1
meas tran t_rise_pump when v(pump)=$vmid fall=1
meas tran t_step_cross when v(fb)=$fb_up rise=2
meas tran t_step_pump when v(pump)=$vmid fall=2
let delay_fall_ns = (t_fall_pump - t_fall_cross)*1e9
let delay_rise_ns = (t_rise_pump - t_rise_cross)*1e9
let delay_step_ns = (t_step_pump - t_step_cross)*1e9
meas tran fb_step find v(fb) at=1052n
let step_mv = (fb_step - $fb_up)*1e3

* supply current, the larger of the two output states
meas tran idd_above avg i(vsup) from=100n to=150n
meas tran idd_below avg i(vsup) from=400n to=450n
let idd_ua = -1e6*(idd_above + idd_below - abs(idd_above - idd_below))/2

* power-down, 2.2 us after BIAS_ON falls
meas tran idd_off avg i(vsup) from=3.5u to=4u
let idd_off_na = -1e9*idd_off
meas tran pump_off_v avg v(pump) from=3.5u to=4u

print delay_fall_ns delay_rise_ns delay_step_ns step_mv idd_ua idd_off_na pump_off_v
.endc
.end
