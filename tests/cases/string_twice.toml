# --------------------------------------------------------------------------
# string_twice.toml
# resistor_string demo that gives the tap count twice
# --------------------------------------------------------------------------

segment_w  = 2
segment_l  = 8
segments   = 8
taps       = 4
parallel   = 1
taps       = 2
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
