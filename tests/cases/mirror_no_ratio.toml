# --------------------------------------------------------------------------
# mirror_no_ratio.toml
# cascode_mirror demo that leaves out the ratio
# --------------------------------------------------------------------------

w               = 4
l               = 1.0
fingers         = 2
cascode_w       = 40
cascode_l       = 0.5
cascode_fingers = 8
references      = 1
dummies         = 1
resistor_w      = 0.5
resistor_l      = 5.5
ring_width      = 0.5
ring_gap        = 1.0
