* ring_extracted_internal.spice
* nwell_ring extraction with a capacitor to a net that is no port
.subckt nwell_ring WELL VSS
Cw0 VSS WELL 1.17425e-15
Cw1 a_120_40# VSS 2.0e-16
.ends nwell_ring
