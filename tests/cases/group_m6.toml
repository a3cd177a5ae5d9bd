# --------------------------------------------------------------------------
# group_m6.toml
# device_group case, the four M6 devices of the balun
# --------------------------------------------------------------------------

# Every row joins its neighbours, so the group has three Metal2 pins.

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "M6A"
kind    = "nmos"
w       = 34
l       = 0.13
fingers = 17
nets    = ["DP", "G6", "VSS"]

[[device]]
name    = "M6B"
kind    = "nmos"
w       = 34
l       = 0.13
fingers = 17
nets    = ["DP", "G6", "VSS"]

[[device]]
name    = "M6C"
kind    = "nmos"
w       = 34
l       = 0.13
fingers = 17
nets    = ["DP", "G6", "VSS"]

[[device]]
name    = "M6D"
kind    = "nmos"
w       = 34
l       = 0.13
fingers = 17
nets    = ["DP", "G6", "VSS"]
