# --------------------------------------------------------------------------
# pair_no_l.toml
# diff_pair demo that leaves out the gate length
# --------------------------------------------------------------------------

w          = 80
fingers    = 20
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
