* control pins in the READY state and the 20 uA load

* hold the control pins
VON pins_on 0 {vdd}
VOFF pins_off 0 0
VRANGE range_in 0 {low_range * vdd}
.include control_pins.spice

* photodiode load, 20 uA falling to zero below 0.3 V
BLOAD vout 0 i = 20u * min(1, max(0, v(vout) / 0.3))
