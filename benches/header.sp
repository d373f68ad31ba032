* pump header

.options klu

* supply
VSUP sup 0 {vdd}
RSUP sup vdd 1

* header on, VIN loaded with 1 mA
VON on_in 0 {vdd}
XBON on_in 0 0 vdd vdd pump_on sky130_fd_sc_hd__buf_2
XON vdd vin pump_on 0 cp_header
ILOAD vin 0 1m

* header off, VIN held at 0 V
XBOFF 0 0 0 vdd vdd pump_off sky130_fd_sc_hd__buf_2
VIOFF vdd vdd_off 0
XOFF vdd_off vin_off pump_off 0 cp_header
VHOLD vin_off 0 0

.control
set num_threads=1
save v(vdd) v(vin) i(vioff)
tran 1n 2u

* on-resistance from the cell's own VDD pin
let drop = v(vdd) - v(vin)
meas tran drop_v avg drop from=1u to=2u
let ron_ohm = drop_v/1m

* supply current with the header off
meas tran ioff_a avg i(vioff) from=1u to=2u
let leak_na = ioff_a*1e9

print ron_ohm leak_na
.endc
.end
