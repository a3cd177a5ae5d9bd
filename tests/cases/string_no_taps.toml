# --------------------------------------------------------------------------
# string_no_taps.toml
# resistor_string demo that leaves out the taps
# --------------------------------------------------------------------------

segment_w  = 2
segment_l  = 8
segments   = 8
parallel   = 1
dummies    = 1
ring_width = 0.5
ring_gap   = 1.0
