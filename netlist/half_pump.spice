* half_pump

.subckt half_pump VIN VOUT P PT LOW VDD VSS

* stages
X1 VIN V1 A1 B1 PA1 PB1 VSS cp_stage
X2 V1 V2 A2 B2 PA2 PB2 VSS cp_stage
X3 V2 VOUT A3 B3 A2 B2 PA3 PB3 VSS cp_stage_top

* plate drivers, the top stage's on its own phase, held in the 3.3 V range
XD1 P PA1 PB1 VDD VSS cp_driver
XD2 P PA2 PB2 VDD VSS cp_driver
XD3 PT PA3 PB3 VDD VSS cp_driver

* stage 2 straight to VOUT in the 3.3 V range
XB V2 VOUT LOW VDD VSS cp_bypass

* junctions of the drawn stages' wells
* The extraction gives each of these junctions as a plain capacitance, so the
* kit's diodes are added here for what it leaves out: the leakage of each deep
* n-well to the substrate at 105 C, and the forward conduction of the top
* stage's p-well pockets (A2, B2) when a stage-2 node rises above V2 while it
* delivers. Their junction capacitance is then counted twice, about 16 fF on
* VIN and V1 and 27 fF on V2 beside pump capacitors of 648 fF, and 2 fF on A2
* and B2. Areas and perimeters are those of the drawn wells.
XJ1 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=93.2e-12 perim=44.18e-6
XJ2 VSS V1 sky130_fd_pr__model__parasitic__diode_ps2dn area=93.2e-12 perim=44.18e-6
XJ3 VSS V2 sky130_fd_pr__model__parasitic__diode_ps2dn area=170.1e-12 perim=54.02e-6
XJA A2 V2 sky130_fd_pr__model__parasitic__diode_pw2dn area=13.37e-12 perim=14.66e-6
XJB B2 V2 sky130_fd_pr__model__parasitic__diode_pw2dn area=13.37e-12 perim=14.66e-6

* wiring between stages, estimated
CW1 V1 VSS 15f
CW2 V2 VSS 15f

.ends half_pump
