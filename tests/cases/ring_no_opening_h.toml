# --------------------------------------------------------------------------
# ring_no_opening_h.toml
# guard_ring demo that gives no opening height
# --------------------------------------------------------------------------

kind       = "substrate"
opening_w  = 6
ring_width = 0.5
