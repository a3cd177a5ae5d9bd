# --------------------------------------------------------------------------
# pair_no_ring_gap.toml
# diff_pair demo that leaves out the ring gap
# --------------------------------------------------------------------------

w          = 80
l          = 0.13
fingers    = 20
dummies    = 1
ring_width = 0.5
