# --------------------------------------------------------------------------
# string_unknown_key.toml
# resistor_string demo with a misspelt key
# --------------------------------------------------------------------------

segment_w  = 2
segment_l  = 8
segments   = 8
taps       = 4
tapz       = 4
parallel   = 1
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
