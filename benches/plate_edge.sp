* plate edges of the driver alone

.options klu

* feed the supply and the phase through the clock generator's gate
VDD vdd 0 {vdd}
VP pin 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
XBP pin lo 0 0 vdd vdd p sky130_fd_sc_hd__xor2_1
VLO lo 0 0

* Load each plate with a stage's MIM (18 x 18 um, about 0.65 pF) and 8 fF of
* bottom plate to substrate, the figure from a Magic extraction of that size.
XD p pla plb vdd 0 cp_driver
XCA 0 pla sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
XCB 0 plb sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
CBA pla 0 8f
CBB plb 0 8f

.control
set num_threads=1
save v(pla) v(plb) v(vdd)
tran 2p 25n

* take the thresholds from the supply
meas tran supply avg v(vdd) from=1n to=2n
let level = 0.5*supply
set mid = $&level
let level = 0.1*supply
set low = $&level
let level = 0.9*supply
set high = $&level

* time the crossings at half supply, second cycle
meas tran t_pla_rise when v(pla)=$mid rise=2
meas tran t_plb_fall when v(plb)=$mid fall=2
let skew_ps = (t_pla_rise - t_plb_fall)*1e12

* keep the slowest of the four 10-90% edges
meas tran pla_rise_10 when v(pla)=$low rise=2
meas tran pla_rise_90 when v(pla)=$high rise=2
meas tran pla_fall_90 when v(pla)=$high fall=2
meas tran pla_fall_10 when v(pla)=$low fall=2
meas tran plb_rise_10 when v(plb)=$low rise=2
meas tran plb_rise_90 when v(plb)=$high rise=2
meas tran plb_fall_90 when v(plb)=$high fall=2
meas tran plb_fall_10 when v(plb)=$low fall=2
let edges = vector(4)
let edges[0] = pla_rise_90 - pla_rise_10
let edges[1] = pla_fall_10 - pla_fall_90
let edges[2] = plb_rise_90 - plb_rise_10
let edges[3] = plb_fall_10 - plb_fall_90
let edge_ps = vecmax(edges)*1e12

print skew_ps edge_ps
.endc
.end
