* noa_lift_core

.include half_pump.spice

.subckt noa_lift_core VDD VSS VOUT VREF CLK RUN PUMP_ON BIAS_ON DISCH ABOVE LOW

* pump
XH VDD VIN PUMP_ON VSS cp_header
XP0 VIN VOUT P0 P0T LOW VDD VSS half_pump
XP1 VIN VOUT P1 P1T LOW VDD VSS half_pump
XCLK CLK RUN PUMP LOW P0 P1 P0T P1T BOOST VDD VSS clock_gen

* regulation
XDIV VOUT FB LOW VDD VSS divider
XCMP FB VREF BIAS_ON PUMP ABOVE VDD VSS comparator

* power-down
XDIS VOUT DISCH VSS discharge

* wiring, estimated
CWIN VIN VSS 100f
CWOUT VOUT VSS 200f
CWFB FB VSS 20f

* comparator output to the clock generator, across VOUT, estimated
CWPUMP PUMP VSS 20f

* phase wiring to the drivers of each half-pump, estimated
CWP0 P0 VSS 7f
CWP1 P1 VSS 7f
CWP0T P0T VSS 5f
CWP1T P1T VSS 5f

.ends noa_lift_core
