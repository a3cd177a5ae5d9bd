ring_width = 0.5
ring_gap   = 1.0

[[device]]
name    = "M7"
kind    = "nmos"
w       = 67.2
nets    = ["DN", "VB3"