# --------------------------------------------------------------------------
# budgets_small.toml
# Budget file of the fragment in budgets_small.spice
# --------------------------------------------------------------------------

[[route]]
nodes = ["RFIN", "S1"]
fF    = 25

[[route]]
nodes = ["N1"]
fF    = 25

[[route]]
nodes = ["G3"]
fF    = 25

[[metal]]
device     = "XM1"
about      = "figures made up for the tests"
capacitors = [
    ["S1", "N1",  14.70],
    ["S1", "VSS",  2.60],
]

[plate]
XCIN = "S1"
XCC1 = "N1"
XCB1 = "VSS"
