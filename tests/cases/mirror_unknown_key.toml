# --------------------------------------------------------------------------
# mirror_unknown_key.toml
# cascode_mirror demo with a misspelt key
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
ring_width      = 0.5
ring_gapp       = 1.0
