# --------------------------------------------------------------------------
# string_parallel.toml
# resistor_string with odd sections, parallel segments and two dummies
# --------------------------------------------------------------------------

segment_w  = 1
segment_l  = 4
segments   = 6
taps       = 3
parallel   = 2
dummies    = 2
ring_width = 0.5
ring_gap   = 1.0
