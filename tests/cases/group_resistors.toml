# --------------------------------------------------------------------------
# group_resistors.toml
# device_group case, the rppd resistors of the balun
# --------------------------------------------------------------------------

# Heads on one net at the same height join: VB2, VCS and both VSS runs at
# the bottom, VDD of each equal pair at the top.

ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "RB3"
kind    = "rppd"
w       = 1
l       = 60
nets    = ["G3", "VB2"]

[[device]]
name    = "RB4"
kind    = "rppd"
w       = 1
l       = 60
nets    = ["G4", "VB2"]

[[device]]
name    = "RB6"
kind    = "rppd"
w       = 1
l       = 76
nets    = ["G6", "VCS"]

[[device]]
name    = "RB8"
kind    = "rppd"
w       = 1
l       = 76
nets    = ["G8", "VCS"]

[[device]]
name    = "RLB3"
kind    = "rppd"
w       = 4
l       = 7.71
nets    = ["VDD", "D3"]

[[device]]
name    = "RLB4"
kind    = "rppd"
w       = 4
l       = 7.71
nets    = ["VDD", "D4"]

[[device]]
name    = "RLP"
kind    = "rppd"
w       = 4
l       = 6.57
nets    = ["VDD", "DP"]

[[device]]
name    = "RLN"
kind    = "rppd"
w       = 4
l       = 6.57
nets    = ["VDD", "DN"]

[[device]]
name    = "RS1"
kind    = "rppd"
w       = 0.5
l       = 72.71
nets    = ["S1R", "VSS"]

[[device]]
name    = "RS3"
kind    = "rppd"
w       = 0.5
l       = 72.71
nets    = ["S7R", "VSS"]

[[device]]
name    = "RS2"
kind    = "rppd"
w       = 0.5
l       = 38.65
nets    = ["TRD", "VSS"]

[[device]]
name    = "RS6"
kind    = "rppd"
w       = 0.5
l       = 145.69
nets    = ["D6R", "VCS"]

[[device]]
name    = "RM2"
kind    = "rppd"
w       = 0.5
l       = 145.69
nets    = ["GB", "GM2"]
