# --------------------------------------------------------------------------
# netlist.py
# Types out the cascode_mirror demo netlist
# --------------------------------------------------------------------------

from sunweave.primitives import cascode_mirror
from sunweave.script import write_netlist


def build(kit, demo, name):
    mirror = cascode_mirror.parameters(kit, **cascode_mirror.demo_parameters(demo, ring=True))
    return cascode_mirror.netlist(mirror, name)


write_netlist(build)
