# --------------------------------------------------------------------------
# ring_gap_under_rule.toml
# nwell guard_ring demo with its substrate ring too near the well
# --------------------------------------------------------------------------

kind            = "nwell"
opening_w       = 6
opening_h       = 4
well_ring_width = 1.0
ring_width      = 0.5
ring_gap        = 0.235
