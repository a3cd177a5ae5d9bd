# --------------------------------------------------------------------------
# netlist.py
# Types out the cap_bank demo netlists
# --------------------------------------------------------------------------

from sunweave.primitives import cap_bank
from sunweave.script import write_netlist


def build(kit, demo, name):
    bank = cap_bank.parameters(kit, **cap_bank.demo_parameters(demo, ring=True))
    return cap_bank.netlist(bank, name)


write_netlist(build)
