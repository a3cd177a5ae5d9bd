# --------------------------------------------------------------------------
# netlist.py
# Types out the emitter_array demo netlist
# --------------------------------------------------------------------------

from sunweave.primitives import emitter_array
from sunweave.script import write_netlist


def build(kit, demo, name):
    return emitter_array.netlist(emitter_array.from_demo(kit, demo), name)


write_netlist(build)
