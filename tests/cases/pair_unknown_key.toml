# --------------------------------------------------------------------------
# pair_unknown_key.toml
# diff_pair demo with a key it does not take
# --------------------------------------------------------------------------

w          = 80
l          = 0.13
fingers    = 20
dummies    = 1
bogus      = 3
ring_width = 0.5
ring_gap   = 1.0
