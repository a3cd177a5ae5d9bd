# --------------------------------------------------------------------------
# bank_no_groups.toml
# cap_bank demo that leaves out the groups
# --------------------------------------------------------------------------

unit_w     = 10
unit_l     = 10
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
