# lna_core extraction with wiring capacitance

drc off
crashbackups stop
file mkdir build/extracted_own
gds read build/gds/lna_core.gds
if {[cellname list exists lna_core] eq 0} { error "build/gds/lna_core.gds holds no cell lna_core" }
load lna_core
select top cell
expand

# Record each device instance's box in Magic's internal units
units internal
set places [open build/extracted_own/lna_core.instances w]
foreach instance [cellname list childinst lna_core] {
    select clear
    select cell $instance
    puts $places "$instance [box values]"
}
close $places
select clear

# Flatten, since Magic finds the ties and straps only where they share a cell with the devices
flatten lna_core_flat
load lna_core_flat

# Extract capacitance to the substrate and between nets, no resistance
cd build/extracted_own
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all
puts "wrote build/extracted_own/lna_core_flat.ext"
quit -noprompt
