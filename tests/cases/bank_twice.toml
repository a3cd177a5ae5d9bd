# --------------------------------------------------------------------------
# bank_twice.toml
# cap_bank demo that gives the unit width twice
# --------------------------------------------------------------------------

unit_w     = 10
unit_l     = 10
groups     = {A = 1, B = 4}
unit_w     = 5
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
