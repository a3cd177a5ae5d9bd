# --------------------------------------------------------------------------
# mirror_ratio3_ref2.toml
# cascode_mirror, ratio 3 with two reference units
# --------------------------------------------------------------------------

w               = 4
l               = 1.0
fingers         = 2
cascode_w       = 10
cascode_l       = 0.5
cascode_fingers = 2
ratio           = 3
references      = 2
dummies         = 1
resistor_w      = 0.5
resistor_l      = 5.5
ring_width      = 0.5
ring_gap        = 1.0
