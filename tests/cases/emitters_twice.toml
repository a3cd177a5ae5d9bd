# --------------------------------------------------------------------------
# emitters_twice.toml
# emitter_array demo that gives the resistor length twice
# --------------------------------------------------------------------------

ratio            = 8
references       = 4
dummies          = 1
resistor_w       = 1.0
resistor_l       = 8.35
follower_w       = 32
follower_l       = 0.13
follower_fingers = 8
source_w         = 16
source_l         = 0.5
source_fingers   = 4
resistor_l       = 4.0
ring_width       = 0.5
ring_gap         = 1.0
well_ring_width  = 1.0
