# --------------------------------------------------------------------------
# layout.py
# emitter_array demo layout for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import emitter_array
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    array = emitter_array.parameters(kit, **emitter_array.demo_parameters(demo, ring=True))
    return emitter_array.draw(kit, layout, array, name, demo["ring_width"], demo["ring_gap"],
                              demo["well_ring_width"])


write_layout(build, globals())
