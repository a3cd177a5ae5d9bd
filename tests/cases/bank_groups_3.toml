# --------------------------------------------------------------------------
# bank_groups_3.toml
# cap_bank demo with three unequal groups
# --------------------------------------------------------------------------

unit_w     = 6
unit_l     = 8
groups     = {A = 2, B = 4, C = 3}
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
