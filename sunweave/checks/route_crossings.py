# --------------------------------------------------------------------------
# route_crossings.py
# Places where a route runs over another signal
# --------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from sunweave.checks.figures import CheckError, read_gds
from sunweave.kit import Kit, KitError

METALS   = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS     = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ROUTES   = ("Metal2", "Metal3", "Metal4", "Metal5")
SUPPLIES = ("VDD", "VSS")
GROUP    = "group_"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def read_layout(path, name):
    layout = read_gds(path)
    if not layout.has_cell(name):
        raise CheckError(f"layout {path} holds no cell {name}")
    return layout


def labels(kit, layout, top):
    """Each label on a metal as (layer, rank, name, position), in the top cell's coordinates.

    The top cell's ports rank first, then the device groups, whose pins
    carry the block's net names, and then the pins of the other cells,
    named CELL/PIN.
    """
    found = []
    for layer in METALS:
        shapes = top.begin_shapes_rec(layout.layer(*kit.layer(layer, "text")))
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                cell = shapes.cell().name
                if shapes.cell_index() == top.cell_index():
                    found.append((layer, 0, text.string, text.position()))
                elif cell.startswith(GROUP):
                    found.append((layer, 1, text.string, text.position()))
                else:
                    found.append((layer, 2, f"{cell}/{text.string}", text.position()))
            shapes.next()
    return found


def metal_nets(kit, layout, name):
    """The metal nets of a cell, flattened so that every net lies in its top, with names from the labels."""
    top = layout.cell(name)
    texts = labels(kit, layout, top)
    own = {layer: db.Region(top.shapes(layout.layer(*kit.layer(layer)))) for layer in ROUTES}

    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(name)
    copy.copy_tree(top)
    copy.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, copy, []))
    layers = {layer: extractor.make_layer(flat.layer(*kit.layer(layer)), layer) for layer in METALS + CUTS}
    for layer in METALS:
        extractor.connect(layers[layer])
    for cut, (below, above) in zip(CUTS, zip(METALS, METALS[1:])):
        extractor.connect(layers[cut])
        extractor.connect(layers[below], layers[cut])
        extractor.connect(layers[cut], layers[above])
    extractor.extract_netlist()

    names = {}
    for layer, rank, label, position in texts:
        net = extractor.probe_net(layers[layer], position)
        if net is not None:
            names[net.cluster_id] = min(names.get(net.cluster_id, (rank, label)), (rank, label))
    return own, extractor, layers, {cluster: label for cluster, (_, label) in names.items()}


def crossings(kit, layout, name):
    """Each place where a shape of the top cell runs over or under a shape of another signal net.

    Returns (first net, second net, layer of the route, other layer, box of
    the overlap) for every merged overlap, nets by their label or as
    'unnamed' with the net's number.
    """
    own, extractor, layers, names = metal_nets(kit, layout, name)
    circuit = extractor.netlist().circuit_by_name(name)
    if circuit is None:
        raise CheckError(f"layout cell {name} holds no metal")

    def label(net):
        return names.get(net.cluster_id, f"unnamed {net.cluster_id}")

    nets = [net for net in circuit.each_net() if label(net) not in SUPPLIES]
    shapes = {}
    for net in nets:
        for layer in METALS:
            region = extractor.shapes_of_net(net, layers[layer], True)
            if not region.is_empty():
                shapes[(net.cluster_id, layer)] = region
    found = []
    for route_net in nets:
        for route_layer in ROUTES:
            route = shapes.get((route_net.cluster_id, route_layer))
            if route is None:
                continue
            route = route & own[route_layer]
            if route.is_empty():
                continue
            reach = route.bbox()
            for other in nets:
                if other.cluster_id == route_net.cluster_id:
                    continue
                for other_layer in METALS:
                    target = shapes.get((other.cluster_id, other_layer))
                    if other_layer == route_layer or target is None or not reach.overlaps(target.bbox()):
                        continue
                    overlap = (route & target).merged()
                    for polygon in overlap.each():
                        box = polygon.bbox()
                        found.append((label(route_net), label(other), route_layer, other_layer,
                                      tuple(value * layout.dbu for value in (box.left, box.bottom, box.right,
                                                                              box.top))))
    return found


def sites(found):
    """One entry for each pair of nets at each place, whichever of the two is the route."""
    unique = {}
    for first, second, first_layer, second_layer, box in found:
        pair = tuple(sorted(((first, first_layer), (second, second_layer))))
        unique.setdefault((pair, tuple(round(value, 3) for value in box)), (pair, box))
    return list(unique.values())


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def report(path, name, places, allowed):
    lines = [f"route crossings, {path}"]
    counted = {}
    for pair, box in places:
        nets = tuple(sorted(net for net, _ in pair))
        counted.setdefault(nets, []).append((pair, box))
    free = [places for nets, places in counted.items() if set(nets) == set(allowed)]
    lines.append(f"  {'nets':<24}{'places':>7}  first place, um")
    for nets, entries in sorted(counted.items(), key=lambda item: (-len(item[1]), item[0])):
        (_, box) = entries[0]
        lines.append(f"  {' over '.join(nets):<24}{len(entries):7d}  ({box[0]:.2f}, {box[1]:.2f})")
    allowed_count = sum(len(entries) for entries in free)
    lines.append(f"  {len(places)} places where a route of {name} runs over another signal, "
                 f"{allowed_count} of them between {' and '.join(allowed)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.route_crossings",
                                     description="places where a route runs over another signal")
    parser.add_argument("layout", help="GDS of the block")
    parser.add_argument("--cell", default="balun", help="top cell, by default balun")
    parser.add_argument("--allowed", nargs=2, default=["DN", "DP"], metavar="NET",
                        help="the two nets whose crossing the floorplan allows, by default DN and DP")
    parser.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        layout = read_layout(arguments.layout, arguments.cell)
        places = sites(crossings(kit, layout, arguments.cell))
    except (CheckError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(arguments.layout, arguments.cell, places, arguments.allowed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
