* ring_extracted_swapped.spice
* nwell_ring extraction with its ports in the other order
.subckt nwell_ring VSS WELL
Cw0 VSS WELL 1.17425e-15
.ends nwell_ring
