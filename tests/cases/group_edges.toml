# --------------------------------------------------------------------------
# group_edges.toml
# device_group case at the kit's least and greatest device sizes
# --------------------------------------------------------------------------

# A holds the least nmos finger, 0.15 um, and D the widest finger and the
# longest gate, 10 um, beside rppd of the least size. E joins D on every
# row. F's lower head lies below the rows, so its S2 keeps a pin of its own.

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "A"
kind    = "nmos"
w       = 0.15
l       = 0.13
nets    = ["D1", "G1", "S1"]

[[device]]
name    = "B"
kind    = "nmos"
w       = 0.3
l       = 0.13
fingers = 2
nets    = ["D1", "G1", "S1"]
flip    = true

[[device]]
name    = "C"
kind    = "rppd"
w       = 0.5
l       = 0.5
nets    = ["P", "S1"]

[[device]]
name    = "D"
kind    = "nmos"
w       = 10
l       = 10
nets    = ["D2", "G2", "S2"]

[[device]]
name    = "E"
kind    = "nmos"
w       = 0.79
l       = 0.13
nets    = ["D2", "G2", "S2"]

[[device]]
name    = "F"
kind    = "rppd"
w       = 0.5
l       = 1
nets    = ["P", "S2"]
