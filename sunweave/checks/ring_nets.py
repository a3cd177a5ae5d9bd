# --------------------------------------------------------------------------
# ring_nets.py
# Guard ring demo nets against their schematic ports
# --------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sunweave.checks.figures import CheckError, read_gds
from sunweave.kit import Kit, KitError

RING_LAYERS = ("ptap", "ntap", "nwell")
SUBCIRCUIT  = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
ENDS        = re.compile(r"^\.ends(?:\s+(\S+))?\s*$", re.IGNORECASE)
WIRING      = re.compile(r"^([RC]\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+[a-zA-Z]*)\s*$")


@dataclass
class RingNet:
    kinds: set = field(default_factory=set)
    labels: set = field(default_factory=set)
    where: tuple = (0.0, 0.0)


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def read_netlist(path, what, wiring=False):
    """The subcircuit name, its ports and its R and C elements.

    The schematic of a ring cell holds no element at all. An extracted
    netlist may hold the wiring's R and C between its nets.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{what} {path} cannot be read: {error.strerror}") from None
    name, ports, elements, ended = None, None, [], False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        opening, closing = SUBCIRCUIT.match(text), ENDS.match(text)
        element = WIRING.match(text) if wiring else None
        if opening and name is None:
            name, ports = opening.group(1), opening.group(2).split()
        elif closing and name is not None and not ended and closing.group(1) in (None, name):
            ended = True
        elif element and name is not None and not ended:
            elements.append((element.group(1), element.group(2), element.group(3)))
        else:
            raise CheckError(f"{what} {path} line {number} is not read by this check: {text}")
    if name is None or not ended:
        raise CheckError(f"{what} {path} holds no whole .subckt")
    if not ports:
        raise CheckError(f"{what} {path}: subcircuit {name} has no port")
    if len(set(ports)) != len(ports):
        raise CheckError(f"{what} {path}: subcircuit {name} names a port twice")
    return name, ports, elements


# --------------------------------------------------------------------------
# Layout nets
# --------------------------------------------------------------------------

def read_layout(path, name):
    layout = read_gds(path)
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise CheckError(f"layout {path} has top cells {', '.join(tops) or 'none'}, not {name} alone")
    return layout


def ring_nets(kit, layout, name):
    """The nets that hold ring diffusion or well, with the labels on each.

    The substrate is not taken as a conductor, so a ptap ring that is cut
    through its metal and diffusion shows as two nets.
    """
    top = layout.cell(name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, purpose="drawing"):
        return extractor.make_layer(layout.layer(*kit.layer(layer, purpose)), f"{layer}.{purpose}")

    activ, implant, well = drawn("Activ"), drawn("pSD"), drawn("NWell")
    contact, metal = drawn("Cont"), drawn("Metal1")
    shapes = {"ptap": (activ & implant) - well, "ntap": (activ & well) - implant, "nwell": well}
    extractor.register(shapes["ptap"], "ptap")
    extractor.register(shapes["ntap"], "ntap")
    for region in (*shapes.values(), contact, metal):
        extractor.connect(region)
    extractor.connect(shapes["ptap"], contact)
    extractor.connect(shapes["ntap"], contact)
    extractor.connect(shapes["ntap"], shapes["nwell"])
    extractor.connect(contact, metal)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(name)
    nets = {}
    for net in circuit.each_net():
        for kind in RING_LAYERS:
            region = extractor.shapes_of_net(net, shapes[kind], True)
            if region.is_empty():
                continue
            ring = nets.setdefault(net.cluster_id, RingNet())
            ring.kinds.add(kind)
            centre = region.bbox().center()
            ring.where = (centre.x * layout.dbu, centre.y * layout.dbu)

    # labels on Metal1 text, placed on the net under them
    text_layer = layout.layer(*kit.layer("Metal1", "text"))
    stray = []
    for shape in top.begin_shapes_rec(text_layer):
        if not shape.shape().is_text():
            continue
        text = shape.shape().text.transformed(shape.trans())
        net = extractor.probe_net(metal, text.position())
        if net is None or net.cluster_id not in nets:
            stray.append(text.string)
            continue
        nets[net.cluster_id].labels.add(text.string)
    return list(nets.values()), stray


# --------------------------------------------------------------------------
# Judgement
# --------------------------------------------------------------------------

def faults(ports, nets, stray, extracted):
    """Each way in which the layout or the extracted netlist leaves the ports."""
    found = []
    for ring in nets:
        x, y = ring.where
        if not ring.labels:
            found.append(f"the {'/'.join(sorted(ring.kinds))} net at ({x:.3f}, {y:.3f}) um carries no port label")
        elif len(ring.labels) > 1:
            found.append(f"the ports {' and '.join(sorted(ring.labels))} are one net in the layout")
    for label in sorted(set(stray)):
        found.append(f"the label {label} lies on no ring net")
    labels = [label for ring in nets for label in ring.labels]
    for label in sorted(set(labels) - set(ports)):
        found.append(f"the label {label} names no port of the schematic")
    for port in ports:
        count = labels.count(port)
        if count == 0:
            found.append(f"the port {port} names no ring net in the layout")
        elif count > 1:
            found.append(f"the port {port} names {count} separate ring nets in the layout")

    _, extracted_ports, elements = extracted
    if extracted_ports != ports:
        found.append(f"the extracted ports {' '.join(extracted_ports)} are not the schematic's {' '.join(ports)}")
    for element, first, second in elements:
        for node in (first, second):
            if node not in extracted_ports:
                found.append(f"the extracted {element} reaches {node}, which is no port")
    return found


def check(kit, gds, schematic, extracted):
    name, ports, _ = read_netlist(schematic, "schematic")
    magic = read_netlist(extracted, "extracted netlist", wiring=True)
    if magic[0] != name:
        raise CheckError(f"extracted netlist {extracted} holds {magic[0]}, not {name}")
    layout = read_layout(gds, name)
    nets, stray = ring_nets(kit, layout, name)
    return name, ports, nets, faults(ports, nets, stray, magic)


def report(name, ports, nets, found):
    lines = [f"{name}"]
    lines.append(f"  {'labels':<16}{'layers'}")
    for ring in sorted(nets, key=lambda ring: sorted(ring.labels)):
        lines.append(f"  {' '.join(sorted(ring.labels)) or '-':<16}{'/'.join(sorted(ring.kinds))}")
    lines.append(f"  ports {' '.join(ports)}")
    lines.extend(f"  fault: {fault}" for fault in found)
    lines.append(f"  {'FAIL' if found else 'PASS'} {name}: {len(nets)} ring nets for {len(ports)} ports")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.ring_nets",
                                     description="guard ring demo nets against their schematic ports")
    parser.add_argument("--cell", nargs=3, action="append", required=True,
                        metavar=("LAYOUT.gds", "SCHEMATIC.spice", "EXTRACTED.spice"),
                        help="one ring cell's layout, its schematic netlist and Magic's extracted netlist")
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        results = [check(kit, *paths) for paths in arguments.cell]
    except (CheckError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("ring_nets")
    for result in results:
        print(report(*result))
    return 1 if any(found for *_, found in results) else 0


if __name__ == "__main__":
    sys.exit(main())
