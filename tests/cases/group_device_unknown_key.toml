# --------------------------------------------------------------------------
# group_device_unknown_key.toml
# device_group demo whose second device misspells flip
# --------------------------------------------------------------------------

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "M7"
kind    = "nmos"
w       = 67.2
l       = 0.13
fingers = 8
nets    = ["DN", "VB3", "S7"]

[[device]]
name    = "M7S"
kind    = "nmos"
w       = 24
l       = 0.5
fingers = 5
nets    = ["S7", "GB", "VSS"]
flipp   = true
