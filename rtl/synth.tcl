# wake_seq synthesis onto sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl

# Keep to plain logic cells. The lpflow cells need their own power domains,
# and the _0 drive strengths and probe cells are not meant for placement.
set dont_use {-dont_use *__lpflow_* -dont_use *__probe* -dont_use *_0}

# read the cell library and the design
read_liberty -lib $liberty
read_verilog -sv rtl/wake_seq.sv
hierarchy -check -top wake_seq
synth -top wake_seq -flatten

# map flip-flops, latch and logic
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants from one tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# check and write
check -assert
tee -o $output/wake_seq_gl.stat stat -liberty $liberty
write_verilog -noattr $output/wake_seq_gl.v
write_json $output/wake_seq_gl.json
