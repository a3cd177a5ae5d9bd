* ring_extracted_other.spice
* extraction of another cell
.subckt substrate_ring WELL VSS
.ends substrate_ring
