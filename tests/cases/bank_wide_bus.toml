# --------------------------------------------------------------------------
# bank_wide_bus.toml
# cap_bank of two units on a 6 um bottom-plate bus
# --------------------------------------------------------------------------

unit_w     = 20
unit_l     = 20
groups     = {PLUS = 2}
dummies    = 0
bus        = 6.0
ring_width = 0.5
ring_gap   = 1.0
