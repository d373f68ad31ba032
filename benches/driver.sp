* driver: plate edges of one stage

.options klu

* supply and phase from the clock generator's gate
VDD vdd 0 {vdd}
RVDD vdd vd 1
VP pin 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
XBP pin lo 0 0 vd vd p sky130_fd_sc_hd__xor2_1
VLO lo 0 0

* driver loaded by a first stage
XD p pla plb vd 0 cp_driver
XS vd v1 a b pla plb 0 cp_stage
CV1 v1 0 5p
RV1 v1 0 200k

.ic v(v1)={2*vdd}

.save v(pla) v(plb)
.tran 10p 65n

.meas tran t_pla_rise when v(pla)='vdd/2' rise=2
.meas tran t_plb_fall when v(plb)='vdd/2' fall=2
.meas tran t_pla_fall when v(pla)='vdd/2' fall=2
.meas tran t_plb_rise when v(plb)='vdd/2' rise=2
.meas tran t_rise_10 when v(pla)='0.1*vdd' rise=2
.meas tran t_rise_90 when v(pla)='0.9*vdd' rise=2
.meas tran skew_up_ps param='(t_pla_rise - t_plb_fall) * 1e12'
.meas tran skew_down_ps param='(t_pla_fall - t_plb_rise) * 1e12'
.meas tran edge_ps param='(t_rise_90 - t_rise_10) * 1e12'

* two more drivers held in each phase, for power-down leakage
VDDH vdh 0 {vdd}
VDDL vdl 0 {vdd}
XDH vdh hia hib vdh 0 cp_driver
XDL 0 loa lob vdl 0 cp_driver
.save i(vddh) i(vddl)
.meas tran leak_high avg i(vddh) from=50n to=65n
.meas tran leak_low avg i(vddl) from=50n to=65n
.meas tran leak_na param='max(abs(leak_high), abs(leak_low)) * 1e9'
