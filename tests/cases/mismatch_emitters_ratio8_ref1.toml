# --------------------------------------------------------------------------
# mismatch_emitters_ratio8_ref1.toml
# Ratio of 8 with one reference, the emitters bench's array
# --------------------------------------------------------------------------

ratio            = 8
references       = 1
dummies          = 1
resistor_w       = 2.0
resistor_l       = 1.2
follower_w       = 32
follower_l       = 0.13
follower_fingers = 8
source_w         = 16
source_l         = 0.5
source_fingers   = 4
ring_width       = 0.5
ring_gap         = 1.0
well_ring_width  = 1.0
