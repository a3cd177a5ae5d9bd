# --------------------------------------------------------------------------
# pair_twice.toml
# diff_pair demo that gives the width twice
# --------------------------------------------------------------------------

w          = 80
l          = 0.13
fingers    = 20
w          = 40
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
