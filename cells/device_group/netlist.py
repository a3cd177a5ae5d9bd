# --------------------------------------------------------------------------
# netlist.py
# Types out the device_group demo netlists
# --------------------------------------------------------------------------

from sunweave.primitives import device_group
from sunweave.script import write_netlist


def build(kit, demo, name):
    group = device_group.parameters(kit, **device_group.demo_parameters(demo, ring=True))
    return device_group.netlist(group, name)


write_netlist(build)
