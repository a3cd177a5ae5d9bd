# --------------------------------------------------------------------------
# netlist.py
# Types out the cascode_mirror demo netlist
# --------------------------------------------------------------------------

from sunweave.primitives import cascode_mirror
from sunweave.script import write_netlist


def build(kit, demo):
    mirror = cascode_mirror.parameters(kit, **cascode_mirror.demo_parameters(demo))
    return cascode_mirror.netlist(mirror)


write_netlist("cascode_mirror", build)
