# Pump stage cp_stage

source $env(LAYOUT_DIR)/stage.tcl

# Positions in um
# Each half sits below the axis y = 0 and is mirrored above it. The gate
# contacts face the axis, and each ring is strapped on a side that no gate line crosses.
set pmos_x 0.0
set pmos_y -5.64
set nmos_x 8.9
set nmos_y -3.62
set cap_x 24.0
set cap_y -9.8
set gate_y -1.5
set a_y -2.775
set in_y -4.775
set stack_x 12.6
set well_x [expr {$nmos_x + 2.84}]
set ring_x [expr {$well_x + 0.03}]

# Draw the devices
stage::device cp_stage_nmos sky130_fd_pr__nfet_g5v0d10v5 \
    {w 4 l 0.5 nf 1 botc 0 viagr 100}
stage::device cp_stage_pmos sky130_fd_pr__pfet_g5v0d10v5 \
    {w 8 l 0.5 nf 1 botc 0 viagl 100}
stage::device cp_stage_cap sky130_fd_pr__cap_mim_m3_1 {w 18 l 18}

# Draw the A half
cellname create cp_stage_half
load cp_stage_half
stage::place cp_stage_pmos $pmos_x $pmos_y
stage::place cp_stage_nmos $nmos_x $nmos_y
stage::place cp_stage_cap $cap_x $cap_y

# Join the switch gates
stage::hwire m1 $gate_y $pmos_x $nmos_x 0.23

# Wire the pump node from the capacitor top plate to both switches
stage::hwire m2 $a_y [expr {$pmos_x + 0.395}] $stack_x 0.3
stage::via1 [expr {$pmos_x + 0.395}] $a_y
stage::via1 [expr {$nmos_x + 0.395}] $a_y
stage::via2 $stack_x $a_y
stage::via3 $stack_x $a_y
stage::rect m4 [expr {$stack_x - 0.26}] [expr {$a_y - 0.5}] \
    [expr {$cap_x - 9.0}] [expr {$a_y + 0.5}]

# Tie the NMOS source and ring to the input
stage::hwire m2 $in_y [expr {$nmos_x - 0.395}] $ring_x 0.3
stage::via1 [expr {$nmos_x - 0.395}] $in_y
stage::via1 [expr {$nmos_x + 1.065}] $in_y
stage::via1 $ring_x $in_y

# Tie the PMOS drain and ring to the output
stage::hwire m2 $pmos_y [expr {$pmos_x - 1.065}] [expr {$pmos_x - 0.395}] 0.3
stage::via1 [expr {$pmos_x - 1.065}] $pmos_y
stage::via1 [expr {$pmos_x - 0.395}] $pmos_y
stage::rect m2 [expr {$pmos_x - 1.295}] $pmos_y [expr {$pmos_x - 0.835}] 0

# Mirror the half about the axis
cellname create cp_stage_work
load cp_stage_work
stage::place cp_stage_half 0 0
stage::place cp_stage_half 0 0 v

# Cross the gate lines over in the gap between the wells
stage::crossover 3.6 $a_y $gate_y

# Join the PMOS n-wells across the axis
stage::rect nwell [expr {$pmos_x - 1.54}] -0.4 [expr {$pmos_x + 1.54}] 0.4

# Draw the deep n-well under the NMOS pair, strapped to the input on its right side
stage::deep_nwell [expr {$nmos_x - 2.84}] -8.205 $well_x 8.205
stage::strap $ring_x -7.9 $ring_x 7.9

# Tie the substrate to VSS, strapped alike above and below the axis
stage::substrate_ring -3.0 -20.0 34.7 20.0
stage::strap -1.0 -20.0 32.0 -20.0
stage::strap -1.0 20.0 32.0 20.0

stage::flatten_to cp_stage_work cp_stage

# Label ports in schematic order
stage::pin IN m2 [expr {$ring_x - 0.8}] $in_y 1
stage::pin OUT m2 [expr {$pmos_x - 1.065}] 0 2
stage::pin A m2 [expr {$stack_x - 0.8}] $a_y 3
stage::pin B m2 [expr {$stack_x - 0.8}] [expr {-$a_y}] 4
stage::pin PLA m4 [expr {$cap_x + 9.47}] $cap_y 5
stage::pin PLB m4 [expr {$cap_x + 9.47}] [expr {-$cap_y}] 6
stage::pin VSS m1 -0.9 -20.0 7

stage::check cp_stage
stage::write cp_stage
quit -noprompt
