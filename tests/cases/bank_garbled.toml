# --------------------------------------------------------------------------
# bank_garbled.toml
# cap_bank demo with a unit width that is no length
# --------------------------------------------------------------------------

unit_w     = "ten"
unit_l     = 10
groups     = {A = 1, B = 4}
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
