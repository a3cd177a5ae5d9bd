# --------------------------------------------------------------------------
# layout.py
# cap_bank demo layouts for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import cap_bank
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    bank = cap_bank.parameters(kit, **cap_bank.demo_parameters(demo, ring=True))
    return cap_bank.draw(kit, layout, bank, name, demo["ring_width"], demo["ring_gap"])


write_layout(build, globals())
