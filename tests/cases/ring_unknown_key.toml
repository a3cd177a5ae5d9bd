# --------------------------------------------------------------------------
# ring_unknown_key.toml
# guard_ring demo with a misspelt key
# --------------------------------------------------------------------------

kind       = "substrate"
opening_w  = 6
opening_h  = 4
ring_width = 0.5
ring_widht = 0.5
