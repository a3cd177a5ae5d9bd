# --------------------------------------------------------------------------
# group_garbled.toml
# device_group demo with a device width that is no length
# --------------------------------------------------------------------------

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "M7"
kind    = "nmos"
w       = "sixty-seven"
l       = 0.13
fingers = 8
nets    = ["DN", "VB3", "S7"]
