# --------------------------------------------------------------------------
# mirror_ratio4_ref1.toml
# cascode_mirror, ratio 4 with one reference unit
# --------------------------------------------------------------------------

w               = 4
l               = 1.0
fingers         = 2
cascode_w       = 10
cascode_l       = 0.5
cascode_fingers = 2
ratio           = 4
references      = 1
dummies         = 1
resistor_w      = 0.5
resistor_l      = 5.5
ring_width      = 0.5
ring_gap        = 1.0
