# --------------------------------------------------------------------------
# layout.py
# diff_pair demo layout for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import diff_pair
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    pair = diff_pair.parameters(kit, **diff_pair.demo_parameters(demo, ring=True))
    return diff_pair.draw(kit, layout, pair, name, demo["ring_width"], demo["ring_gap"])


write_layout(build, globals())
