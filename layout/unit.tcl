# CDAC unit capacitor

# Read the unit size and output path
set size 2
if {[info exists env(CDAC_UNIT_UM)] && $env(CDAC_UNIT_UM) ne ""} {
    set size $env(CDAC_UNIT_UM)
}
set output build/gds/cdac_unit.gds
if {[info exists env(CDAC_UNIT_GDS)] && $env(CDAC_UNIT_GDS) ne ""} {
    set output $env(CDAC_UNIT_GDS)
}
puts "unit: cap_mim_m3_1 of $size x $size um"

# Draw one device with the kit generator
load cdac_unit -silent
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $size l $size]]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

# Drop the abutment box, which would be written as a boundary shape over every unit of the array
property FIXED_BBOX {}

# Write the GDS
file mkdir [file dirname $output]
select top cell
units microns
puts "unit: bounding box [box values] um"
gds write $output
puts "unit: wrote $output"
quit -noprompt
