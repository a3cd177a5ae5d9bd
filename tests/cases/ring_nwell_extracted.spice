* ring_nwell_extracted.spice
* nwell_ring extraction, written by hand in the form that Magic writes
.subckt nwell_ring WELL VSS
Cw0 VSS WELL 1.17425e-15
.ends nwell_ring
