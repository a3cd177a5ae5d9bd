# --------------------------------------------------------------------------
# bank_two_odd.toml
# cap_bank demo with two odd groups, which cannot share the centre
# --------------------------------------------------------------------------

unit_w     = 10
unit_l     = 10
groups     = {A = 1, B = 3}
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
