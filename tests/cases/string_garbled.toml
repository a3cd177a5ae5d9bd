# --------------------------------------------------------------------------
# string_garbled.toml
# resistor_string demo with a segment width that is no length
# --------------------------------------------------------------------------

segment_w  = "two"
segment_l  = 8
segments   = 8
taps       = 4
parallel   = 1
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
