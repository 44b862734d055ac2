# Comparator device cells

# Read the list of device cells and the output folder
set listing build/gds/comparator/devices.txt
if {[info exists env(COMPARATOR_DEVICES)] && $env(COMPARATOR_DEVICES) ne ""} {
    set listing $env(COMPARATOR_DEVICES)
}
set folder [file dirname $listing]
set handle [open $listing r]
set lines [split [string trim [read $handle]] "\n"]
close $handle

# Draw each cell with the kit generator and write it as GDS
foreach line $lines {
    lassign $line name generator width length
    load $name -silent
    set parameters [sky130::${generator}_defaults]
    switch -glob -- $generator {
        *fet* {
            # One finger, its gate contacted on top only, so the source can be reached from below
            set parameters [dict merge $parameters [dict create w $width l $length nf 1 m 1 guard 1 topc 1 botc 0]]
        }
        *res* {
            set parameters [dict merge $parameters [dict create l $length nx 1 m 1 guard 1]]
        }
        *cap* {
            set parameters [dict merge $parameters [dict create w $width l $length nx 1 ny 1]]
        }
        default {
            puts "devices: no generator rule for $generator"
            exit 1
        }
    }
    sky130::${generator}_draw $parameters

    # Drop the abutment box, which would be written as a boundary shape
    property FIXED_BBOX {}
    select top cell
    gds write [file join $folder $name.gds]
    puts "devices: $name, $generator w=$width l=$length"
}
puts "devices: wrote [llength $lines] cells in $folder"
quit -noprompt
