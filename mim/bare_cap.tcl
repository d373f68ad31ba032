# Bare cap_mim_m3_1 extraction

set width $env(MIM_W)
set length $env(MIM_L)

# Draw the kit device alone
cellname create bare_cap
load bare_cap
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w $width
dict set parameters l $length
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

# Name the plates at the device centre
box values 0 0 0 0
label TOP c m4
label BOTTOM c m3

# Extract every capacitor, with no threshold
select top cell
extract style ngspice()
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o bare_cap.spice
puts "bare_cap: extracted ${width} x ${length} um"
quit -noprompt
