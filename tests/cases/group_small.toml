# --------------------------------------------------------------------------
# group_small.toml
# device_group case, the single-finger nmos of the balun bias chain
# --------------------------------------------------------------------------

# M6S's finger of 0.56 um cannot hold both buses, so the upper row lies
# above its diffusion.

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "MB0"
kind    = "nmos"
w       = 7
l       = 0.5
nets    = ["GB", "GB", "VSS"]

[[device]]
name    = "M1R"
kind    = "nmos"
w       = 1.05
l       = 0.13
nets    = ["VB1", "VB1", "S1R"]

[[device]]
name    = "M3R"
kind    = "nmos"
w       = 1.6
l       = 0.13
nets    = ["VB2", "VB2", "TR"]

[[device]]
name    = "MTD"
kind    = "nmos"
w       = 2
l       = 1
nets    = ["TR", "TR", "TRD"]

[[device]]
name    = "M7R"
kind    = "nmos"
w       = 2.21
l       = 0.13
nets    = ["VB3", "VB3", "S7R"]

[[device]]
name    = "M6R1"
kind    = "nmos"
w       = 2
l       = 0.13
nets    = ["D6R", "VCS", "VSS"]

[[device]]
name    = "M6R2"
kind    = "nmos"
w       = 2
l       = 0.13
nets    = ["D6R", "VCS", "VSS"]

[[device]]
name    = "M6R3"
kind    = "nmos"
w       = 2
l       = 0.13
nets    = ["D6R", "VCS", "VSS"]

[[device]]
name    = "M6R4"
kind    = "nmos"
w       = 2
l       = 0.13
nets    = ["D6R", "VCS", "VSS"]

[[device]]
name    = "M6S"
kind    = "nmos"
w       = 0.56
l       = 0.5
nets    = ["VCS", "GB", "VSS"]
