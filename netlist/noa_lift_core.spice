* noa_lift_core

.include half_pump.spice

.subckt noa_lift_core VDD VSS VOUT VREF CLK RUN PUMP_ON BIAS_ON DISCH ABOVE

* pump
XH VDD VIN PUMP_ON VSS cp_header
XP0 VIN VOUT P0 VDD VSS half_pump
XP1 VIN VOUT P1 VDD VSS half_pump
XCLK CLK RUN PUMP P0 P1 BOOST VDD VSS clock_gen

* regulation
XDIV VOUT FB VSS divider
XCMP FB VREF BIAS_ON PUMP ABOVE VDD VSS comparator

* power-down
XDIS VOUT DISCH VSS discharge

* wiring, estimated
CWIN VIN VSS 100f
CWOUT VOUT VSS 200f
CWFB FB VSS 20f

* comparator output to the clock generator, across VOUT, estimated
CWPUMP PUMP VSS 20f

* phase wiring to the three drivers of each half-pump, estimated
CWP0 P0 VSS 10f
CWP1 P1 VSS 10f

.ends noa_lift_core
