# --------------------------------------------------------------------------
# group_input.toml
# device_group case, the balun input stage M1, M2 and RL1
# --------------------------------------------------------------------------

# Sized as the balun schematic sizes it. M1's source S1 on the lower row
# and M2's drain S1 on the upper row are not joined.

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "M1"
kind    = "nmos"
w       = 168
l       = 0.13
fingers = 28
nets    = ["N1", "VB1", "S1"]

[[device]]
name    = "M2"
kind    = "nmos"
w       = 154
l       = 0.5
fingers = 22
nets    = ["S1", "GM2", "VSS"]

[[device]]
name    = "RL1"
kind    = "rppd"
w       = 4
l       = 4.7
nets    = ["VDD", "N1"]
