# --------------------------------------------------------------------------
# mirror_twice.toml
# cascode_mirror demo that gives the ratio twice
# --------------------------------------------------------------------------

w               = 8
l               = 3.0
fingers         = 2
cascode_w       = 20
cascode_l       = 0.5
cascode_fingers = 4
ratio           = 4
references      = 1
dummies         = 1
resistor_w      = 0.5
resistor_l      = 5.5
ratio           = 8
ring_width      = 0.5
ring_gap        = 1.0
