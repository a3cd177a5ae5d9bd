# --------------------------------------------------------------------------
# netlist.py
# Types out the guard_ring demo netlists
# --------------------------------------------------------------------------

from sunweave.primitives import guard_ring
from sunweave.script import write_netlist


def build(kit, demo, name):
    ring = guard_ring.parameters(kit, **guard_ring.demo_parameters(demo))
    return guard_ring.netlist(ring, name)


write_netlist(build)
