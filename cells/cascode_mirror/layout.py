# --------------------------------------------------------------------------
# layout.py
# cascode_mirror demo layout for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import cascode_mirror
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    mirror = cascode_mirror.parameters(kit, **cascode_mirror.demo_parameters(demo, ring=True))
    return cascode_mirror.draw(kit, layout, mirror, name, demo["ring_width"], demo["ring_gap"])


write_layout(build, globals())
