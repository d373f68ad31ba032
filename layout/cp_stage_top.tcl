# Pump stage cp_stage_top

source $env(LAYOUT_DIR)/stage.tcl

# Positions in um
# Each half sits below the axis y = 0 and is mirrored above it. Every gate
# contact faces the axis, and the PMOS rings share their sides. The assist PMOS
# sits under the inverter PMOS, against the switch PMOS.
set gate_y -1.8
set a_y -2.9
set gate_drive_y -2.35
set in_y -5.0
set inverter_p_x -2.13
set pmos_x 0.0
set assist_x [expr {$pmos_x - 2.38}]
set inverter_n_x 8.8
set nmos_x 13.22
set cap_x 28.3
set cap_y -9.8
set stack_x 16.9
set inverter_p_y [expr {$gate_y - 0.64}]
set assist_y [expr {$inverter_p_y - 2.67}]
set pmos_y [expr {$gate_y - 4.14}]
set inverter_n_y [expr {$gate_y - 0.62}]
set nmos_y [expr {$gate_y - 2.12}]
set well_left 6.06
set well_right [expr {$nmos_x + 2.84}]
set well_y 8.505
set ring_x [expr {$well_right + 0.03}]
set spine_x [expr {$assist_x - 1.315}]

# Draw the devices
stage::device cp_stage_top_nmos sky130_fd_pr__nfet_g5v0d10v5 \
    {w 4 l 0.5 nf 1 botc 0 viagr 100}
stage::device cp_stage_top_pmos sky130_fd_pr__pfet_g5v0d10v5 \
    {w 8 l 0.5 nf 1 botc 0}
stage::device cp_stage_top_assist sky130_fd_pr__pfet_g5v0d10v5 \
    {w 1 l 1 nf 1 botc 0 viagl 100}
stage::device cp_stage_top_inverter_p sky130_fd_pr__pfet_g5v0d10v5 \
    {w 1 l 0.5 nf 1 botc 0}
stage::device cp_stage_top_inverter_n sky130_fd_pr__nfet_g5v0d10v5 \
    {w 1 l 0.5 nf 1 botc 0 viagb 100}
stage::device cp_stage_top_cap sky130_fd_pr__cap_mim_m3_1 {w 18 l 18}

# Draw the A half
cellname create cp_stage_top_half
load cp_stage_top_half
stage::place cp_stage_top_assist $assist_x $assist_y
stage::place cp_stage_top_inverter_p $inverter_p_x $inverter_p_y
stage::place cp_stage_top_pmos $pmos_x $pmos_y
stage::place cp_stage_top_inverter_n $inverter_n_x $inverter_n_y
stage::place cp_stage_top_nmos $nmos_x $nmos_y
stage::place cp_stage_top_cap $cap_x $cap_y

# Join the gates driven by B
stage::hwire m1 $gate_y $inverter_p_x $nmos_x 0.23

# Wire the pump node from the capacitor top plate to the switches and the inverter
# The assist drain is its left contact, so that its riser to the node line stays
# clear of the input line, which leaves from the right contact.
stage::hwire m2 $a_y [expr {$assist_x - 0.645}] $stack_x 0.3
stage::vwire m2 [expr {$assist_x - 0.645}] $in_y $a_y 0.3
stage::via1 [expr {$assist_x - 0.645}] $in_y
stage::via1 [expr {$inverter_p_x + 0.395}] $a_y
stage::via1 [expr {$pmos_x + 0.395}] $a_y
stage::via1 [expr {$nmos_x + 0.395}] $a_y
stage::via2 $stack_x $a_y
stage::via3 $stack_x $a_y
stage::rect m4 [expr {$stack_x - 0.26}] [expr {$a_y - 0.5}] \
    [expr {$cap_x - 9.0}] [expr {$a_y + 0.5}]

# Wire the inverter output to the assist gate on metal 3
set assist_gate_y [expr {$assist_y + 0.64}]
stage::gate_via1 $assist_x $assist_gate_y
stage::via2 $assist_x $assist_gate_y
stage::vwire m3 $assist_x $assist_gate_y $gate_drive_y 0.48
stage::hwire m3 $gate_drive_y [expr {$inverter_p_x - 0.395}] [expr {$inverter_n_x - 0.395}] 0.48
foreach x [list [expr {$inverter_p_x - 0.395}] [expr {$inverter_n_x - 0.395}]] {
    stage::via1 $x $gate_drive_y
    stage::via2 $x $gate_drive_y
}

# Tie the inverter NMOS source to its own ring
stage::rect m1 [expr {$inverter_n_x + 0.28}] [expr {$inverter_n_y - 1.38}] \
    [expr {$inverter_n_x + 0.51}] [expr {$inverter_n_y - 0.6}]

# Tie the NMOS and assist sources and the NMOS ring to the input
stage::hwire m2 $in_y [expr {$assist_x + 0.645}] $ring_x 0.3
stage::via1 [expr {$assist_x + 0.645}] $in_y
stage::via1 [expr {$nmos_x - 0.395}] $in_y
stage::via1 [expr {$nmos_x + 1.065}] $in_y
stage::via1 $ring_x $in_y

# Tie the PMOS drain and the PMOS rings to the output
stage::hwire m2 $pmos_y $spine_x [expr {$pmos_x - 0.395}] 0.3
stage::via1 $spine_x $assist_y
stage::via1 [expr {$pmos_x - 0.395}] $pmos_y
stage::rect m2 [expr {$spine_x - 0.23}] $pmos_y [expr {$spine_x + 0.23}] 0

# Mirror the half about the axis
cellname create cp_stage_top_work
load cp_stage_top_work
stage::place cp_stage_top_half 0 0
stage::place cp_stage_top_half 0 0 v

# Cross the gate lines over in the gap between the wells
stage::crossover 3.6 $a_y $gate_y

# Cover the PMOS group with one n-well
stage::rect nwell [expr {$assist_x - 1.79}] [expr {$pmos_y - 5.31}] \
    [expr {$pmos_x + 1.54}] [expr {5.31 - $pmos_y}]

# Draw the deep n-well, strapped to the input on its right side
stage::deep_nwell $well_left [expr {-$well_y}] $well_right $well_y
stage::strap $ring_x [expr {0.3 - $well_y}] $ring_x [expr {$well_y - 0.3}]

# Fill the inverter column with n-well, leaving one p-well pocket for each inverter NMOS
# The pockets are closed by n-well on every side, so each p-well stays on its own node.
set pocket_left [expr {$well_left + 1.03}]
set pocket_right [expr {$inverter_n_x + 1.71}]
set pocket_bottom [expr {$inverter_n_y - 1.955}]
set pocket_top [expr {$inverter_n_y + 1.955}]
stage::rect nwell $pocket_left [expr {1.03 - $well_y}] [expr {$pocket_right + 1.0}] \
    [expr {$well_y - 1.03}]
stage::rect pwell $pocket_left $pocket_bottom $pocket_right $pocket_top
stage::rect pwell $pocket_left [expr {-$pocket_top}] $pocket_right [expr {-$pocket_bottom}]

# Tie the substrate to VSS, strapped alike above and below the axis
set ring_left [expr {$assist_x - 3.29}]
set ring_right [expr {$cap_x + 10.7}]
stage::substrate_ring $ring_left -20.0 $ring_right 20.0
stage::strap [expr {$ring_left + 2.0}] -20.0 [expr {$ring_right - 2.0}] -20.0
stage::strap [expr {$ring_left + 2.0}] 20.0 [expr {$ring_right - 2.0}] 20.0

stage::flatten_to cp_stage_top_work cp_stage_top

# Label ports in schematic order
stage::pin IN m2 [expr {$ring_x - 0.8}] $in_y 1
stage::pin OUT m2 $spine_x 0 2
stage::pin A m2 [expr {$stack_x - 0.8}] $a_y 3
stage::pin B m2 [expr {$stack_x - 0.8}] [expr {-$a_y}] 4
stage::pin A2 m1 [expr {$inverter_n_x + 0.395}] [expr {$inverter_n_y - 1.0}] 5
stage::pin B2 m1 [expr {$inverter_n_x + 0.395}] [expr {1.0 - $inverter_n_y}] 6
stage::pin PLA m4 [expr {$cap_x + 9.47}] $cap_y 7
stage::pin PLB m4 [expr {$cap_x + 9.47}] [expr {-$cap_y}] 8
stage::pin VSS m1 [expr {$ring_left + 2.1}] -20.0 9

stage::check cp_stage_top
stage::write cp_stage_top
quit -noprompt
