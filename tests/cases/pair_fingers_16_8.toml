# --------------------------------------------------------------------------
# pair_fingers_16_8.toml
# diff_pair with unequal finger counts, 16 and 8
# --------------------------------------------------------------------------

w          = 64
l          = 0.13
fingers    = [16, 8]
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
