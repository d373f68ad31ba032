# wake_seq constraints

# 50 MHz clock
create_clock -name clk -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads beside the analog core
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays count from CLK at the macro pin, not from the registers,
# because clock_gen in the analog core gates CLK itself with RUN. LOW comes
# from the range latch, not from a register, so it gets no clocked delay.
set asynchronous_inputs [get_ports {PD ABOVE RANGE}]
set clocked_outputs [get_ports {RUN PUMP_ON BIAS_ON DISCH READY}]
set_input_delay -clock clk -max 4.0 $asynchronous_inputs
set_input_delay -clock clk -min 0.0 $asynchronous_inputs
set_output_delay -clock clk -max 4.0 $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs

# PD, ABOVE and RANGE have no phase relation to CLK. Bound them to half a
# period and drop their hold and removal checks, because ABOVE enters a
# two-stage synchroniser and, when PD is released, every register but the
# first stages of the two synchronisers already holds its reset value at D.
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# range latch
set range_latch [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlx*"]
if {[llength $range_latch] != 1} {
    error "wake_seq.sdc: expected one range latch, found [llength $range_latch]"
}
set range_gate [get_pins -of_objects $range_latch -filter "lib_pin_name == GATE"]
set range_data [get_pins -of_objects $range_latch -filter "lib_pin_name == D"]

# PD opens the latch and nothing clocks it, so the timer sees its GATE as an
# unclocked pin and checks nothing there by itself. Bound PD to GATE and
# RANGE to D to 2 ns inside the block each (6 ns with the 4 ns input delay),
# the check at D including the latch's setup time. Their skew then stays
# inside the datasheet's rule that RANGE is steady from 5 ns before to 5 ns
# after the fall of PD. LOW only has to settle while PD is high, which lasts
# 3 us for a range change, so GATE to the pin gets a loose 5 ns.
set_max_delay 6.0 -from [get_ports PD] -to $range_gate
set_max_delay 6.0 -from [get_ports RANGE] -to $range_data
set_max_delay 5.0 -from $range_gate -to [get_ports LOW]

# READY's input at the clock gate
set clock_gate_output [get_pins -of_objects [get_nets gated_clock] -filter "direction == output"]
set clock_gate [get_cells -of_objects $clock_gate_output]
set clock_stop_pins {}
foreach pin [get_pins -of_objects [get_nets READY] -filter "direction == input"] {
    if {[get_full_name [get_cells -of_objects $pin]] eq [get_full_name $clock_gate]} {
        lappend clock_stop_pins $pin
    }
}
if {[llength $clock_stop_pins] != 1} {
    error "wake_seq.sdc: READY does not reach the clock gate at one pin"
}

# READY holds the gated clock high once it is set, which closes a loop
# through the gate, the clock tree and READY's own register. Cut the loop at
# this input, where the timer would cut it anyway.
set_disable_timing -from [get_property [lindex $clock_stop_pins 0] lib_pin_name] \
    -to [get_property $clock_gate_output lib_pin_name] $clock_gate
# The cut also removes the gating check at this input. Bound READY instead
# to arrive 1 ns before CLK falls, so that the gated clock stays high from
# the edge that sets READY.
set_max_delay 9.0 -to $clock_stop_pins
