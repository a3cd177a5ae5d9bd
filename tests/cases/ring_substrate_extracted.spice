* ring_substrate_extracted.spice
* substrate_ring extraction, written by hand in the form that Magic writes
.subckt substrate_ring VSS
.ends substrate_ring
