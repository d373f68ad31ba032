* wake_seq co-simulation wrapper

.subckt wake_seq_cosim CLK PD ABOVE RUN PUMP_ON BIAS_ON DISCH READY VDD VSS

* input loads of the gate-level netlist, estimated from the Liberty pin capacitances
Cclk CLK VSS 1.6f
Cpd PD VSS 4.5f
Cabove ABOVE VSS 2f

* inputs to logic levels
Ainputs [%vd(CLK VSS) %vd(PD VSS) %vd(ABOVE VSS)] [clk_logic pd_logic above_logic] wake_seq_in
.model wake_seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* RTL in Icarus
* The output delay stands in for the clock gate and flip-flops of the gate-level netlist.
Alogic [clk_logic pd_logic above_logic] [run_logic pump_on_logic bias_on_logic disch_logic ready_logic] wake_seq_rtl
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=500p

* logic levels to kit buffers
Aoutputs [run_logic pump_on_logic bias_on_logic disch_logic ready_logic]
+ [%vd(run_drive VSS) %vd(pump_on_drive VSS) %vd(bias_on_drive VSS) %vd(disch_drive VSS) %vd(ready_drive VSS)] wake_seq_out
.model wake_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p

Xrun run_drive VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_2
Xpump_on pump_on_drive VSS VSS VDD VDD PUMP_ON sky130_fd_sc_hd__buf_2
Xbias_on bias_on_drive VSS VSS VDD VDD BIAS_ON sky130_fd_sc_hd__buf_2
Xdisch disch_drive VSS VSS VDD VDD DISCH sky130_fd_sc_hd__buf_2
Xready ready_drive VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends wake_seq_cosim
