# --------------------------------------------------------------------------
# pair_fingers_8_16.toml
# diff_pair with unequal finger counts, 8 and 16
# --------------------------------------------------------------------------

w          = 32
l          = 0.13
fingers    = [8, 16]
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
