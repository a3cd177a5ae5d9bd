# --------------------------------------------------------------------------
# layout.py
# resistor_string demo layout for klayout -zz -r
# --------------------------------------------------------------------------

from sunweave.primitives import resistor_string
from sunweave.script import write_layout


def build(kit, layout, demo, name):
    string = resistor_string.parameters(kit, **resistor_string.demo_parameters(demo, ring=True))
    return resistor_string.draw(kit, layout, string, name, demo["ring_width"], demo["ring_gap"])


write_layout(build, globals())
