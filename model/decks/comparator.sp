* model: comparator trip points and delay against overdrive

.options klu

* supplies, the comparator's through its own ammeter
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VLOGIC vlogic 0 {vdd}

* reference
VREF vref0 0 {vref}
RREF vref0 vref 1k

* FB from a stiff source beside 16.7 pF, as a tap of the divider, the selector's
* switch of under 1 kohm left out
* The pattern is in volts from VCENTRE. Slow ramps of 3 mV/us find the trip
* points, up from 6 mV below VREF and back down.
VPATTERN fbpat 0 PWL(0 -6m 0.2u -6m 4.2u 6m 4.4u 6m 8.4u -6m)
VCENTRE fbsrc fbpat DC {vref}
RFB fbsrc fb 10
XCFB fb 0 sky130_fd_pr__cap_mim_m3_1 W=91.2 L=91.2

* bias on, comparator and the loads of its outputs
XBIAS vlogic 0 0 vlogic vlogic bias_on sky130_fd_sc_hd__buf_2
XDUT fb vref bias_on pump above vdd 0 comparator
XLPUMP pump 0 0 vlogic vlogic pump_load sky130_fd_sc_hd__buf_2
XLABOVE above 0 0 vlogic vlogic above_load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(fb) v(vref) v(pump) v(vdd)

* trip points at the supply
tran 1n 8.4u
meas tran vdd_level avg v(vdd) from=0.1u to=0.2u
let half = vdd_level/2
set vmid = $&half
meas tran vref_level avg v(vref) from=0.1u to=0.2u
meas tran trip_up find v(fb) when v(pump)=$vmid fall=1
meas tran trip_down find v(fb) when v(pump)=$vmid rise=1
let trip_up_v = trip_up - vref_level
let trip_down_v = trip_down - vref_level
set up = $&trip_up_v
set down = $&trip_down_v
set vdd_level = $&vdd_level
set trip_up = $&trip_up
set trip_down = $&trip_down

* trip points 50 mV above the supply, for the comparator's supply coupling
alter vsup dc = {vdd + 0.05}
alter vlogic dc = {vdd + 0.05}
tran 1n 8.4u
meas tran vdd_raised avg v(vdd) from=0.1u to=0.2u
let half_raised = vdd_raised/2
set vmid_raised = $&half_raised
meas tran trip_up_raised find v(fb) when v(pump)=$vmid_raised fall=1
meas tran trip_down_raised find v(fb) when v(pump)=$vmid_raised rise=1
let supply_shift = (trip_up_raised + trip_down_raised - $trip_up - $trip_down) / 2
let supply_step = vdd_raised - $vdd_level
set supply_shift = $&supply_shift
set supply_step = $&supply_step
alter vsup dc = {vdd}
alter vlogic dc = {vdd}

* steps of 2 mV and 10 mV past each trip point, each from 1 mV inside it
let u_in = $up - 1m
let u_2 = $up + 2m
let u_10 = $up + 10m
let d_in = $down + 1m
let d_2 = $down - 2m
let d_10 = $down - 10m
let d_far = $down - 2m
set u_in = $&u_in
set u_2 = $&u_2
set u_10 = $&u_10
set d_in = $&d_in
set d_2 = $&d_2
set d_10 = $&d_10
set d_far = $&d_far
alter @vpattern[pwl] = [ 0 $d_far 200n $d_far 200.1n $u_in 300n $u_in 300.1n $u_2 400n $u_2 400.1n $d_in 500n $d_in 500.1n $d_2 600n $d_2 600.1n $u_in 700n $u_in 700.1n $u_10 800n $u_10 800.1n $d_in 900n $d_in 900.1n $d_10 1000n $d_10 ]
tran 0.05n 1u 0 0.05n
meas tran t_up_2 when v(pump)=$vmid fall=1 from=300n
meas tran t_down_2 when v(pump)=$vmid rise=1 from=500n
meas tran t_up_10 when v(pump)=$vmid fall=1 from=700n
meas tran t_down_10 when v(pump)=$vmid rise=1 from=900n
let delay_up_2 = t_up_2 - 300.05n
let delay_down_2 = t_down_2 - 500.05n
let delay_up_10 = t_up_10 - 700.05n
let delay_down_10 = t_down_10 - 900.05n
let vdd_level = $vdd_level
let trip_up_v = $up
let trip_down_v = $down
let supply_shift = $supply_shift
let supply_step = $supply_step
print vdd_level trip_up_v trip_down_v supply_shift supply_step delay_up_2 delay_down_2 delay_up_10 delay_down_10
.endc
