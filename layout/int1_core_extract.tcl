# int1 core extraction with parallel devices merged

# Extract capacitance only, flat, in a folder of its own so that the .ext files
# never mix with the layout.
file mkdir build/extracted_merged
cd build/extracted_merged
path search [concat ../layout [path search]]
load int1_core -silent
select top cell
extract do capacitance
extract no resistance
extract all

# Merge units and fingers that share every terminal and have the same size
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o int1_core.raw.spice

# Give every merged device its mult as well as its m. The kit's mismatch
# scales with 1/sqrt(w l mult), so a device with m alone would carry one
# unit's mismatch over the whole merged area.
set merged 0
set count 0
set source [open int1_core.raw.spice r]
set target [open int1_core.spice w]
while {[gets $source line] >= 0} {
    if {[regexp {^X.*fet_01v8} $line]} {
        incr count
        if {[regexp { M=([0-9]+)$} $line -> units]} {
            append line " mult=$units"
            incr merged
        }
    }
    puts $target $line
}
close $source
close $target
file delete int1_core.raw.spice
cd ../..

puts "int1_core extracted: $count transistors, $merged of them merged units"
quit -noprompt
