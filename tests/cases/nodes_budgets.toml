# --------------------------------------------------------------------------
# nodes_budgets.toml
# Budget file of the fragment in nodes_schematic.spice
# --------------------------------------------------------------------------

# Node budgets in fF, route plus metal plus plate
#   RFIN  12.5 + 2 x 5.5230 (20 um units)  = 23.5460
#   S1    12.5 + 3.00 + 2.00               = 17.5000
#   D3    25 + 0.50                        = 25.5000
#   D4    25 + 0.50                        = 25.5000
#   DP    100 + 2.1226 (10 um unit)        = 102.1226
#   DN    100 + 2.1226                     = 102.1226

[[route]]
nodes = ["RFIN", "S1"]
fF    = 25

[[route]]
nodes = ["D3"]
fF    = 25

[[route]]
nodes = ["D4"]
fF    = 25

[[route]]
nodes = ["DP"]
fF    = 100

[[route]]
nodes = ["DN"]
fF    = 100

[[metal]]
device     = "XM1"
about      = "figures made up for the tests"
capacitors = [
    ["S1", "N1",  3.00],
    ["S1", "VSS", 2.00],
]

[[metal]]
device     = "XRLB3"
about      = "figures made up for the tests"
capacitors = [
    ["D3", "VSS", 0.50],
]

[[metal]]
device     = "XRLB4"
about      = "figures made up for the tests"
capacitors = [
    ["D4", "VSS", 0.50],
]

[plate]
XCIN = "RFIN"
XCOP = "DP"
XCON = "DN"
