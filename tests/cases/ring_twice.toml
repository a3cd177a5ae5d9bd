# --------------------------------------------------------------------------
# ring_twice.toml
# guard_ring demo that gives the ring width twice
# --------------------------------------------------------------------------

kind       = "substrate"
opening_w  = 6
opening_h  = 4
ring_width = 0.5
ring_width = 1.0
