# --------------------------------------------------------------------------
# group_unknown_key.toml
# device_group demo with a misspelt ring key
# --------------------------------------------------------------------------

ring_width = 0.5
ring_gapp  = 1.0

[[device]]
name    = "M7"
kind    = "nmos"
w       = 67.2
l       = 0.13
fingers = 8
nets    = ["DN", "VB3", "S7"]
