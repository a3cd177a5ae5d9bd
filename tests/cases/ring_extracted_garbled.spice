* ring_extracted_garbled.spice
* nwell_ring extraction with an unread line
.subckt nwell_ring WELL VSS
Cw0 VSS WELL 1.17425e-15 garbage
.ends nwell_ring
