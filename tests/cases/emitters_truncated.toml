# --------------------------------------------------------------------------
# emitters_truncated.toml
# Cut off inside a key
# --------------------------------------------------------------------------

ratio            = 2
references       = 1
dummies          = 2
resistor_w       = 2.0
resistor_l       = 1.2
follower_w       = 32
follower_l       = 0.13
follower_fingers = 8
source_w         = 16
source_l         = 0.5
s