* ring_schematic_no_ends.spice
* nwell_ring schematic cut off before .ends
.subckt nwell_ring WELL VSS
