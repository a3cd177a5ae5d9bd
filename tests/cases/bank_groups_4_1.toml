# --------------------------------------------------------------------------
# bank_groups_4_1.toml
# cap_bank demo with the groups of the 1:4 demo swapped
# --------------------------------------------------------------------------

unit_w     = 10
unit_l     = 10
groups     = {A = 4, B = 1}
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
