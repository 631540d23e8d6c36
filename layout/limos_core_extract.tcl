# Run by make layout in build/layout/limos_core on the flattened GDS (netlist.py flat), as signoff reads a layout:
# Magic's devices and wiring capacitance to substrate and between nets.
drc off
crashbackups stop
gds read limos_core_flat.gds
if {[cellname list exists limos_core] eq 0} { puts "LIMOS_CORE_MISSING"; quit -noprompt }
load limos_core
select top cell
extract style ngspice()
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o limos_core_magic.spice
puts "LIMOS_CORE_EXTRACTED"
quit -noprompt
