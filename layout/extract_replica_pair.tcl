# replica_pair extraction with wiring capacitance

drc off
crashbackups stop
file mkdir build/extracted_own
gds read build/gds/replica_pair.gds
if {[cellname list exists replica_pair] eq 0} { error "build/gds/replica_pair.gds holds no cell replica_pair" }
load replica_pair
select top cell
expand

# Record each device instance's box in Magic's internal units
units internal
set places [open build/extracted_own/replica_pair.instances w]
foreach instance [cellname list childinst replica_pair] {
    select clear
    select cell $instance
    puts $places "$instance [box values]"
}
close $places
select clear

# Flatten, since Magic finds the ties and straps only where they share a cell with the devices
flatten replica_pair_flat
load replica_pair_flat

# Extract capacitance to the substrate and between nets, no resistance
cd build/extracted_own
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all
puts "wrote build/extracted_own/replica_pair_flat.ext"
quit -noprompt
