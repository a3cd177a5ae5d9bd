# --------------------------------------------------------------------------
# ring_nwell_no_gap.toml
# nwell guard_ring demo that gives no ring gap
# --------------------------------------------------------------------------

kind            = "nwell"
opening_w       = 6
opening_h       = 4
well_ring_width = 1.0
ring_width      = 0.5
