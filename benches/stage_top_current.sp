* stage_top_current: charge delivered by cp_stage_top into 5.0 V

.options klu

* drive both stages' plates in antiphase at 50 MHz
VPLA pla 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)
VPLB plb 0 pulse({vdd} 0 1n 0.2n 0.2n 9.8n 20n)

* run stage 2 from an ideal stage 1 into its loaded level
VIN in 0 {2*vdd}
VMID mid 0 {2*vdd+0.9}
XS in mid a2 b2 pla plb 0 cp_stage

* hold the top stage between the same level and the regulated output
VTOP v2 0 {2*vdd+0.9}
VOUT out 0 5.0
XT v2 out a3 b3 a2 b2 pla plb 0 cp_stage_top

* The extraction gives the p-well pockets of the inverter NMOS (A2, B2 in the
* deep n-well on V2) as capacitance only, so their diodes are added as in the
* half-pump to keep the forward conduction when a stage-2 node rises above V2.
XJA a2 v2 sky130_fd_pr__model__parasitic__diode_pw2dn area=13.37e-12 perim=14.66e-6
XJB b2 v2 sky130_fd_pr__model__parasitic__diode_pw2dn area=13.37e-12 perim=14.66e-6

* start the pump nodes at their phase levels
.ic v(a2)={2*vdd} v(b2)={3*vdd} v(a3)={2*vdd+0.9} v(b3)={3*vdd+0.9}

.control
set num_threads=1
save i(vout) i(vtop) i(vmid)
tran 20p 201n

* average over four periods after six
meas tran iout avg i(vout) from=121n to=201n
meas tran iin avg i(vtop) from=121n to=201n
meas tran imid avg i(vmid) from=121n to=201n
let iout_ua = iout * 1e6
let iin_ua = -iin * 1e6
let stage2_ua = imid * 1e6
print iout_ua iin_ua stage2_ua
.endc
