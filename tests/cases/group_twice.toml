# --------------------------------------------------------------------------
# group_twice.toml
# device_group demo that gives one device's length twice
# --------------------------------------------------------------------------

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "M7"
kind    = "nmos"
w       = 67.2
l       = 0.13
fingers = 8
l       = 0.5
nets    = ["DN", "VB3", "S7"]
