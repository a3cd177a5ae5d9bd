# --------------------------------------------------------------------------
# mirror_garbled.toml
# cascode_mirror demo with a width that is no length
# --------------------------------------------------------------------------

w               = "four"
l               = 1.0
fingers         = 2
cascode_w       = 40
cascode_l       = 0.5
cascode_fingers = 8
ratio           = 4
references      = 1
dummies         = 1
resistor_w      = 0.5
resistor_l      = 5.5
ring_width      = 0.5
ring_gap        = 1.0
