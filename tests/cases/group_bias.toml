# --------------------------------------------------------------------------
# group_bias.toml
# device_group case, the pmos copies of the balun bias chain
# --------------------------------------------------------------------------

# Sources join along the lower row and gates along the gate row.

well            = "VDD"
ring_width      = 0.5
ring_gap        = 1.0
well_ring_width = 1.0

[[device]]
name    = "MP0"
kind    = "pmos"
w       = 40
l       = 0.5
fingers = 10
nets    = ["GP", "GP", "VDD"]

[[device]]
name    = "MPQ"
kind    = "pmos"
w       = 136
l       = 0.5
fingers = 34
nets    = ["QREF", "GP", "VDD"]

[[device]]
name    = "MPB"
kind    = "pmos"
w       = 40
l       = 0.5
fingers = 10
nets    = ["GB", "GP", "VDD"]

[[device]]
name    = "MPR1"
kind    = "pmos"
w       = 6.4
l       = 0.5
fingers = 2
nets    = ["VB1", "GP", "VDD"]

[[device]]
name    = "MPR2"
kind    = "pmos"
w       = 6.4
l       = 0.5
fingers = 2
nets    = ["VB2", "GP", "VDD"]

[[device]]
name    = "MPR3"
kind    = "pmos"
w       = 6.4
l       = 0.5
fingers = 2
nets    = ["VB3", "GP", "VDD"]

[[device]]
name    = "MPR6"
kind    = "pmos"
w       = 35.2
l       = 0.5
fingers = 10
nets    = ["D6R", "GP", "VDD"]
