# --------------------------------------------------------------------------
# bank_unknown_key.toml
# cap_bank demo with a misspelt key
# --------------------------------------------------------------------------

unit_w     = 10
unit_l     = 10
groups     = {A = 1, B = 4}
dummys     = 1
ring_width = 0.5
ring_gap   = 1.0
