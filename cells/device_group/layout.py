# --------------------------------------------------------------------------
# layout.py
# device_group demo layouts for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import device_group
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    group = device_group.parameters(kit, **device_group.demo_parameters(demo, ring=True))
    rings = {key: demo[key] for key in device_group.RING_KEYS + (device_group.WELL_KEY,) if key in demo}
    return device_group.draw(kit, layout, group, name, **rings)


write_layout(build, globals())
