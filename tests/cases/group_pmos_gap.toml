# --------------------------------------------------------------------------
# group_pmos_gap.toml
# device_group pmos demo with its substrate ring too near the well
# --------------------------------------------------------------------------

well            = "VDD"
ring_width      = 0.5
ring_gap        = 0.235
well_ring_width = 1.0

[[device]]
name    = "MP0"
kind    = "pmos"
w       = 40
l       = 0.5
fingers = 10
nets    = ["GP", "GP", "VDD"]
