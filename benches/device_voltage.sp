* device_voltage: largest voltages across the pump's devices at no load

.options klu

* range from the parameter low_range, 0 for 5.0 V and 1 for 3.3 V
.param vstart={5.0 - 1.7 * low_range} v2start={low_range > 0.5 ? 3.3 : 3 * vdd - 0.2}

* control pins in the READY state and no load, so that stage 2 rises furthest
VDD vdd 0 {vdd}
.include common/regulating.spice
VON pins_on 0 {vdd}
VOFF pins_off 0 0
VRANGE range_in 0 {low_range * vdd}
.include common/control_pins.spice

.control
set num_threads=1
tran 0.5n 1.5u
let settled = time gt 0.2u

* pump capacitors of half-pump 0
let cap_max_v = 0
let difference = vecmax(abs(v(xdut.xp0.a1) - v(xdut.xp0.pa1)) * settled)
let cap_max_v = (cap_max_v + difference + abs(cap_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b1) - v(xdut.xp0.pb1)) * settled)
let cap_max_v = (cap_max_v + difference + abs(cap_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a2) - v(xdut.xp0.pa2)) * settled)
let cap_max_v = (cap_max_v + difference + abs(cap_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b2) - v(xdut.xp0.pb2)) * settled)
let cap_max_v = (cap_max_v + difference + abs(cap_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a3) - v(xdut.xp0.pa3)) * settled)
let cap_max_v = (cap_max_v + difference + abs(cap_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b3) - v(xdut.xp0.pb3)) * settled)
let cap_max_v = (cap_max_v + difference + abs(cap_max_v - difference)) / 2

* top stage of half-pump 0, gate to source, drain and other gate, switches and assists
let top_gate_max_v = 0
let difference = vecmax(abs(v(xdut.xp0.b3) - v(xdut.xp0.v2)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b3) - v(xdut.xp0.a3)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b3) - v(vout)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b3) - v(xdut.xp0.a2)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.b3) - v(xdut.xp0.x3.ga)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.x3.ga) - v(xdut.xp0.v2)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.x3.ga) - v(xdut.xp0.a3)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a3) - v(xdut.xp0.v2)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a3) - v(xdut.xp0.b3)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a3) - v(vout)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a3) - v(xdut.xp0.b2)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.a3) - v(xdut.xp0.x3.gb)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.x3.gb) - v(xdut.xp0.v2)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.x3.gb) - v(xdut.xp0.b3)) * settled)
let top_gate_max_v = (top_gate_max_v + difference + abs(top_gate_max_v - difference)) / 2

* bypass of half-pump 0 and its level shifter, gate to every terminal and the well
let bypass_gate_max_v = 0
let difference = vecmax(abs(v(xdut.xp0.xb.g) - v(vout)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.xb.g) - v(xdut.xp0.v2)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.xb.g) - v(xdut.xp0.xb.vh)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(vout) - v(xdut.xp0.xb.vh)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(vout) - v(xdut.xp0.v2)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.v2) - v(xdut.xp0.xb.vh)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.xb.gn) - v(xdut.xp0.xb.g)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.xb.gn) - v(xdut.xp0.xb.vh)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(vd) - v(xdut.xp0.xb.g)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(vd) - v(xdut.xp0.xb.yg)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(low) - v(xdut.xp0.xb.yg)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(low) - 0) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(vd) - v(xdut.xp0.xb.xn)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(vd) - v(xdut.xp0.xb.gn)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.xb.lown) - v(xdut.xp0.xb.xn)) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2
let difference = vecmax(abs(v(xdut.xp0.xb.lown) - 0) * settled)
let bypass_gate_max_v = (bypass_gate_max_v + difference + abs(bypass_gate_max_v - difference)) / 2

meas tran v2_max max v(xdut.xp0.v2) from=0.2u to=1.5u
meas tran vout_max max v(vout) from=0.2u to=1.5u
print cap_max_v top_gate_max_v bypass_gate_max_v
.endc
