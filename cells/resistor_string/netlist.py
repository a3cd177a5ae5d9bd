# --------------------------------------------------------------------------
# netlist.py
# Types out the resistor_string demo netlist
# --------------------------------------------------------------------------

from sunweave.primitives import resistor_string
from sunweave.script import write_netlist


def build(kit, demo, name):
    string = resistor_string.parameters(kit, **resistor_string.demo_parameters(demo, ring=True))
    return resistor_string.netlist(string, name)


write_netlist(build)
