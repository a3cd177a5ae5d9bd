# --------------------------------------------------------------------------
# netlist.py
# Types out the diff_pair demo netlist
# --------------------------------------------------------------------------

from sunweave.primitives import diff_pair
from sunweave.script import write_netlist


def build(kit, demo, name):
    pair = diff_pair.parameters(kit, **diff_pair.demo_parameters(demo, ring=True))
    return diff_pair.netlist(pair, name)


write_netlist(build)
