# --------------------------------------------------------------------------
# ring_garbled.toml
# guard_ring demo with a word for the opening width
# --------------------------------------------------------------------------

kind       = "substrate"
opening_w  = "wide"
opening_h  = 4
ring_width = 0.5
