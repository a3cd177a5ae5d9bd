# --------------------------------------------------------------------------
# ring_substrate_gap.toml
# substrate guard_ring demo that gives a ring gap
# --------------------------------------------------------------------------

kind       = "substrate"
opening_w  = 6
opening_h  = 4
ring_width = 0.5
ring_gap   = 1.0
