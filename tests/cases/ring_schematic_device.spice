* ring_schematic_device.spice
* nwell_ring schematic that holds a device
.subckt nwell_ring WELL VSS
XD1 VSS WELL dantenna w=1u l=1u
.ends
