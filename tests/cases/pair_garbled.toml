# --------------------------------------------------------------------------
# pair_garbled.toml
# diff_pair demo with a width that is no length
# --------------------------------------------------------------------------

w          = "eighty"
l          = 0.13
fingers    = 20
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
