# --------------------------------------------------------------------------
# layout.py
# guard_ring demo layout for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import guard_ring
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    ring = guard_ring.parameters(kit, **guard_ring.demo_parameters(demo))
    return guard_ring.draw_demo(kit, layout, ring, name)


write_layout(build, globals())
