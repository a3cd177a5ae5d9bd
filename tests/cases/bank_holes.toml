# --------------------------------------------------------------------------
# bank_holes.toml
# cap_bank of seven units and no dummy ring
# --------------------------------------------------------------------------

# Seven units take a 3 x 3 grid, so two places hold dummy units although
# the table asks for no dummy ring.

unit_w     = 10
unit_l     = 10
groups     = {PLUS = 7}
dummies    = 0
ring_width = 0.5
ring_gap   = 1.0
