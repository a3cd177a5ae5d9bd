# --------------------------------------------------------------------------
# device_metal_layout.py
# One labelled kit PCell in a substrate ring
# --------------------------------------------------------------------------

import klayout.db as db

from sunweave.draw import Canvas, boxes
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, demo_keywords, number, whole
from sunweave.primitives import guard_ring
from sunweave.script import write_layout

RING_KEYS = ("ring_width", "ring_gap")
GROUND    = "VSS"

# device, its ports ahead of VSS
PORTS = {"nmos": ("D", "G", "S"),
         "rppd": ("PLUS", "MINUS"),
         "cmim": ("PLUS", "MINUS")}


def parameters(kit, device, w, l, ng=None):
    """Checked device, width and length in um, and finger count of an nmos."""
    if device not in PORTS:
        raise ParameterError(f"device must be one of {', '.join(PORTS)}, not {device!r}")
    w = number("w", w, minimum=0)
    l = number("l", l, minimum=0)
    if device == "nmos":
        if ng is None:
            raise ParameterError("an nmos needs ng")
        ng = whole("ng", ng, minimum=1)
    elif ng is not None:
        raise ParameterError(f"a {device} takes no ng")
    return device, w, l, ng


def draw(kit, layout, device, w, l, ng, name, ring_width, ring_gap):
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    size = {"w": f"{w:.6g}u", "l": f"{l:.6g}u"}

    # PCell, then a label on each piece of each port
    if device == "nmos":
        cell = kit.pcell(layout, "nmos", ng=str(ng), **size)
        strips = boxes(layout, cell, kit.layer("Metal1"))
        gates = boxes(layout, cell, kit.layer("GatPoly"))
        if len(strips) != ng + 1 or len(gates) != ng:
            raise KitError(f"nmos PCell with {ng} fingers has {len(strips)} Metal1 strips and {len(gates)} gates, "
                           f"not {ng + 1} and {ng}")
        pieces = [("Metal1", strip, "S" if index % 2 == 0 else "D") for index, strip in enumerate(strips)]
    elif device == "rppd":
        cell = kit.pcell(layout, "rppd", b="0", **size)
        heads = sorted(boxes(layout, cell, kit.layer("Metal1")), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise KitError(f"rppd PCell has {len(heads)} Metal1 heads, not 2")
        pieces = list(zip(("Metal1", "Metal1"), heads, PORTS["rppd"]))
        gates = []
    else:
        cell = kit.pcell(layout, "cmim", **size)
        plates = [boxes(layout, cell, kit.layer(layer)) for layer in ("TopMetal1", "Metal5")]
        if [len(found) for found in plates] != [1, 1]:
            raise KitError(f"cmim PCell has {len(plates[0])} TopMetal1 and {len(plates[1])} Metal5 shapes, not 1 and 1")
        pieces = [("TopMetal1", plates[0][0], "PLUS"), ("Metal5", plates[1][0], "MINUS")]
        gates = []
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for metal, box, net in pieces:
        x, y = box.centre
        canvas.label(metal, canvas.snap(x), canvas.snap(y), net)

    # The kit's layer map has no text purpose on GatPoly, so each gate
    # label goes on its pin purpose, in the poly end beyond the diffusion.
    pin = canvas.layer("GatPoly", "pin")
    for gate in gates:
        x, y = canvas.snap(gate.centre[0]), canvas.snap(gate.top - kit.rule("Gat_c") / 2)
        top.shapes(pin).insert(db.Text("G", db.Trans(canvas.units(x), canvas.units(y))))

    guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net=GROUND)
    return top


def build(kit, layout, demo, name):
    device, w, l, ng = parameters(kit, **demo_keywords(parameters, demo, RING_KEYS, RING_KEYS))
    return draw(kit, layout, device, w, l, ng, name, demo["ring_width"], demo["ring_gap"])


write_layout(build, globals())
