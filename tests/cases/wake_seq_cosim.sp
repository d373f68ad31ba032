wake_seq co-simulation and gate-level netlist

.include "$ROOT/netlist/wake_seq_cosim.spice"
.include "$ROOT/build/rtl/wake_seq_gl.spice"

* supplies
Vdrive supply_drive 0 {vdd}
Rdrive supply_drive vdd_drive 1
Vrtl supply_rtl 0 {vdd}
Rrtl supply_rtl vdd_rtl 1
Vgl supply_gl 0 {vdd}
Rgl supply_gl vdd_gl 1
Vpd supply_pd 0 {vdd}
Rpd supply_pd vdd_pd 1

* stimulus through kit buffers
* CLK starts 5 ns late, so that PD falls in a high phase and not on an edge.
Vclk clk_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Vpdown pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
Vabove above_source 0 pwl(0 0 3u 0 3.0002u {vdd})
Xclk clk_source 0 0 vdd_drive vdd_drive clk sky130_fd_sc_hd__buf_2
Xpd pd_source 0 0 vdd_drive vdd_drive pd sky130_fd_sc_hd__buf_2
Xabove above_source 0 0 vdd_drive vdd_drive above sky130_fd_sc_hd__buf_2

* RTL in Icarus and the gate-level netlist, side by side
Xrtl clk pd above run_rtl pump_on_rtl bias_on_rtl disch_rtl ready_rtl vdd_rtl 0 wake_seq_cosim
Xgl clk pd above run_gl pump_on_gl bias_on_gl disch_gl ready_gl vdd_gl 0 wake_seq_gl

* gate-level netlist held in power-down with CLK running
Xpd_gl clk vdd_drive 0 run_pd pump_on_pd bias_on_pd disch_pd ready_pd vdd_pd 0 wake_seq_gl

* output wiring, estimated wire loads
Crun_rtl run_rtl 0 20f
Cpump_on_rtl pump_on_rtl 0 20f
Cbias_on_rtl bias_on_rtl 0 20f
Cdisch_rtl disch_rtl 0 20f
Cready_rtl ready_rtl 0 20f
Crun_gl run_gl 0 20f
Cpump_on_gl pump_on_gl 0 20f
Cbias_on_gl bias_on_gl 0 20f
Cdisch_gl disch_gl 0 20f
Cready_gl ready_gl 0 20f

.csparam vhalf={vdd/2}

.control
set num_threads=1
save clk pd above run_rtl pump_on_rtl bias_on_rtl disch_rtl ready_rtl
+ run_gl pump_on_gl bias_on_gl disch_gl ready_gl disch_pd vgl#branch vpd#branch
tran 1n 4.2u

* edges after PD release, RTL
meas tran t_disch_s trig v(pd) val=$&vhalf fall=1 targ v(disch_rtl) val=$&vhalf fall=1
meas tran t_bias_s trig v(pd) val=$&vhalf fall=1 targ v(bias_on_rtl) val=$&vhalf rise=1
meas tran t_pump_on_s trig v(pd) val=$&vhalf fall=1 targ v(pump_on_rtl) val=$&vhalf rise=1
meas tran t_run_s trig v(pd) val=$&vhalf fall=1 targ v(run_rtl) val=$&vhalf rise=1
meas tran t_ready_s trig v(pd) val=$&vhalf fall=1 targ v(ready_rtl) val=$&vhalf rise=1

* edges after PD release, gate level
meas tran t_disch_gl_s trig v(pd) val=$&vhalf fall=1 targ v(disch_gl) val=$&vhalf fall=1
meas tran t_bias_gl_s trig v(pd) val=$&vhalf fall=1 targ v(bias_on_gl) val=$&vhalf rise=1
meas tran t_pump_on_gl_s trig v(pd) val=$&vhalf fall=1 targ v(pump_on_gl) val=$&vhalf rise=1
meas tran t_run_gl_s trig v(pd) val=$&vhalf fall=1 targ v(run_gl) val=$&vhalf rise=1
meas tran t_ready_gl_s trig v(pd) val=$&vhalf fall=1 targ v(ready_gl) val=$&vhalf rise=1

* supply current, power-down and after READY
meas tran idd_pd_a avg vpd#branch from=1.5u to=2.5u
meas tran idd_ready_a avg vgl#branch from=3.2u to=4.2u
meas tran disch_pd_min_v min v(disch_pd) from=1.5u to=2.5u

let t_disch_ns = t_disch_s * 1e9
let t_bias_ns = t_bias_s * 1e9
let t_pump_on_ns = t_pump_on_s * 1e9
let t_run_ns = t_run_s * 1e9
let t_ready_ns = t_ready_s * 1e9
let t_disch_gl_ns = t_disch_gl_s * 1e9
let t_bias_gl_ns = t_bias_gl_s * 1e9
let t_pump_on_gl_ns = t_pump_on_gl_s * 1e9
let t_run_gl_ns = t_run_gl_s * 1e9
let t_ready_gl_ns = t_ready_gl_s * 1e9
let idd_pd_na = -idd_pd_a * 1e9
let idd_ready_na = -idd_ready_a * 1e9
let edges_in_order = (t_disch_ns lt t_pump_on_ns) and (t_bias_ns lt t_pump_on_ns) and (t_pump_on_ns lt t_run_ns) and (t_run_ns lt t_ready_ns)
let edges_in_order_gl = (t_disch_gl_ns lt t_pump_on_gl_ns) and (t_bias_gl_ns lt t_pump_on_gl_ns) and (t_pump_on_gl_ns lt t_run_gl_ns) and (t_run_gl_ns lt t_ready_gl_ns)
print t_disch_ns t_bias_ns t_pump_on_ns t_run_ns t_ready_ns edges_in_order
print t_disch_gl_ns t_bias_gl_ns t_pump_on_gl_ns t_run_gl_ns t_ready_gl_ns edges_in_order_gl
print idd_pd_na idd_ready_na
.endc

.end
