# --------------------------------------------------------------------------
# netlist.py
# Types out the emitter_array demo netlist
# --------------------------------------------------------------------------

from sunweave.primitives import emitter_array
from sunweave.script import write_netlist


def build(kit, demo, name):
    array = emitter_array.parameters(kit, **emitter_array.demo_parameters(demo, ring=True))
    return emitter_array.netlist(array, name)


write_netlist(build)
