* half_pump

.subckt half_pump VIN VOUT P VDD VSS

* stages
X1 VIN V1 A1 B1 PA1 PB1 VSS cp_stage
X2 V1 V2 A2 B2 PA2 PB2 VSS cp_stage
X3 V2 VOUT A3 B3 A2 B2 PA3 PB3 VSS cp_stage_top

* plate drivers
XD1 P PA1 PB1 VDD VSS cp_driver
XD2 P PA2 PB2 VDD VSS cp_driver
XD3 P PA3 PB3 VDD VSS cp_driver

* wiring between stages, estimated
CW1 V1 VSS 15f
CW2 V2 VSS 15f

.ends half_pump
