# --------------------------------------------------------------------------
# budgets.py
# Balun wiring budgets, device metal and plates
# --------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sunweave.checks.figures import CheckError

BUDGETS = "balun/budgets.toml"
GROUND  = "VSS"

# --------------------------------------------------------------------------
# Plate of a cap_cmim unit
# --------------------------------------------------------------------------

# Sunweave architecture, section 1.5: the Metal5 plate (MINUS) gives about
# 7.1 aF/um2 and 27.5 aF/um of edge to the substrate, and the PCell draws
# it 0.6 um beyond the MIM on every side (Mim_c).
PLATE_AREA_AF = 7.1
PLATE_EDGE_AF = 27.5
ENCLOSURE_UM  = 0.6


def plate_ff(width, length):
    """Capacitance in fF of one unit's Metal5 plate to the substrate, from its MIM width and length in um."""
    if not (math.isfinite(width) and math.isfinite(length)) or width <= 0 or length <= 0:
        raise CheckError(f"a cap_cmim unit of {width} by {length} um has no plate")
    plate_w = width + 2 * ENCLOSURE_UM
    plate_l = length + 2 * ENCLOSURE_UM
    return (PLATE_AREA_AF * plate_w * plate_l + PLATE_EDGE_AF * 2 * (plate_w + plate_l)) / 1000

# --------------------------------------------------------------------------
# Budget file
# --------------------------------------------------------------------------

@dataclass
class Route:
    nodes: tuple
    femtofarads: float


@dataclass
class Metal:
    device: str
    about: str
    capacitors: list


@dataclass
class Budgets:
    routes: list
    metal: list
    plates: dict


def _where(path, text):
    return f"budget file {path} {text}"


def _positive(path, value, about):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(_where(path, f"gives {about} as {value!r}, not a positive number of fF"))
    return float(value)


def _keys(path, table, allowed, about):
    if not isinstance(table, dict):
        raise CheckError(_where(path, f"holds {about} that is no table"))
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise CheckError(_where(path, f"gives {about} an unknown key {unknown[0]}"))
    missing = [key for key in allowed if key not in table]
    if missing:
        raise CheckError(_where(path, f"gives {about} no {missing[0]}"))


def _node(path, value, about):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z]\w*", value):
        raise CheckError(_where(path, f"names {about} as {value!r}, which is no node name"))
    return value.upper()


def _metal(path, entries):
    if not isinstance(entries, list):
        raise CheckError(_where(path, "gives metal as no list of tables"))
    metal, devices = [], set()
    for number, entry in enumerate(entries, 1):
        _keys(path, entry, ("device", "about", "capacitors"), f"metal {number}")
        device = _node(path, entry["device"], f"the device of metal {number}")
        if device in devices:
            raise CheckError(_where(path, f"gives device {device} metal twice"))
        devices.add(device)
        if not isinstance(entry["about"], str) or not entry["about"].strip():
            raise CheckError(_where(path, f"says nothing about the metal of {device}"))
        if not isinstance(entry["capacitors"], list) or not entry["capacitors"]:
            raise CheckError(_where(path, f"gives {device} no list of capacitors"))
        capacitors = []
        for item in entry["capacitors"]:
            if not isinstance(item, list) or len(item) != 3:
                raise CheckError(_where(path, f"gives {device} a capacitor {item!r} that is not [node, node, fF]"))
            first = _node(path, item[0], f"a node of {device}'s metal")
            second = _node(path, item[1], f"a node of {device}'s metal")
            if first == second:
                raise CheckError(_where(path, f"gives {device} a capacitor from {first} to itself"))
            capacitors.append((first, second, _positive(path, item[2], f"{device}'s metal from {first} to {second}")))
        metal.append(Metal(device, entry["about"], capacitors))
    return metal


def read_metal(text, where):
    """The device metal of [[metal]] tables printed by the device metal study."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"device metal of {where} is no TOML: {error}") from None
    if set(data) != {"metal"}:
        raise CheckError(f"device metal of {where} holds {', '.join(sorted(data)) or 'nothing'}, "
                         f"not only [[metal]] tables")
    return _metal(where, data["metal"])


def read(path=BUDGETS):
    """The routes, device metal and plate sides of a budget file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"budget file {path} cannot be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"budget file {path} is no TOML: {error}") from None
    unknown = sorted(set(data) - {"route", "metal", "plate"})
    if unknown:
        raise CheckError(_where(path, f"has an unknown table {unknown[0]}"))
    for key in ("route", "metal", "plate"):
        if key not in data:
            raise CheckError(_where(path, f"has no {key} table"))

    # routes
    if not isinstance(data["route"], list) or not data["route"]:
        raise CheckError(_where(path, "gives route as no list of tables"))
    routes, seen = [], set()
    for number, entry in enumerate(data["route"], 1):
        _keys(path, entry, ("nodes", "fF"), f"route {number}")
        if not isinstance(entry["nodes"], list) or not entry["nodes"]:
            raise CheckError(_where(path, f"gives route {number} no list of nodes"))
        nodes = tuple(_node(path, node, f"a node of route {number}") for node in entry["nodes"])
        for node in nodes:
            if node in seen:
                raise CheckError(_where(path, f"gives node {node} two routes"))
            seen.add(node)
        routes.append(Route(nodes, _positive(path, entry["fF"], f"route {number}")))

    metal = _metal(path, data["metal"])

    # plate sides
    if not isinstance(data["plate"], dict) or not data["plate"]:
        raise CheckError(_where(path, "gives plate as no table of capacitors"))
    plates = {}
    for name, node in data["plate"].items():
        plates[_node(path, name, "a capacitor of the plate table")] = _node(path, node, f"the plate side of {name}")
    return Budgets(routes, metal, plates)

# --------------------------------------------------------------------------
# Balun netlist
# --------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


def instances(text, cell="balun"):
    """The instances of one subcircuit of a netlist, with their nodes, model and parameters."""
    found, inside, closed = [], False, False
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            closed = True
            break
        if head.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        settings = [word for word in words[1:] if "=" in word]
        if not positional:
            raise CheckError(f"netlist instance {words[0]} has no model")
        parameters = {}
        for setting in settings:
            key, _, value = setting.partition("=")
            parameters[key.lower()] = value
        found.append(Instance(words[0].upper(), [node.upper() for node in positional[:-1]], positional[-1],
                              parameters))
    if not inside:
        raise CheckError(f"netlist holds no subcircuit {cell}")
    if not closed:
        raise CheckError(f"netlist's subcircuit {cell} has no .ends")
    return found


def length_um(instance, key):
    value = instance.parameters.get(key)
    if value is None or not re.fullmatch(r"\d+(\.\d*)?u", value):
        raise CheckError(f"netlist instance {instance.name} gives {key} as {value!r}, not a length such as '25.765u'")
    return float(value[:-1])


def units(instance):
    value = instance.parameters.get("m", "1")
    if not re.fullmatch(r"[1-9]\d*", value):
        raise CheckError(f"netlist instance {instance.name} gives m as {value!r}, not a count of units")
    return int(value)


def capacitors(found):
    return [instance for instance in found if instance.model == "cap_cmim"]


def check(budgets, found):
    """Refuses a budget file that does not fit the netlist's nodes, devices and capacitors."""
    nets = {node for instance in found for node in instance.nodes}
    by_name = {instance.name: instance for instance in found}
    for route in budgets.routes:
        for node in route.nodes:
            if node not in nets:
                raise CheckError(f"node {node} of the budget file is missing from the netlist")
    for entry in budgets.metal:
        if entry.device not in by_name:
            raise CheckError(f"device {entry.device} of the budget file is missing from the netlist")
        own = set(by_name[entry.device].nodes) | {GROUND}
        for first, second, _ in entry.capacitors:
            for node in (first, second):
                if node not in own:
                    raise CheckError(f"the budget file gives {entry.device} metal on {node}, "
                                     f"which is none of its nodes")
    for instance in capacitors(found):
        if instance.name not in budgets.plates:
            raise CheckError(f"capacitor {instance.name} of the netlist has no plate side in the budget file")
        side = budgets.plates[instance.name]
        if len(instance.nodes) != 2:
            raise CheckError(f"capacitor {instance.name} of the netlist has {len(instance.nodes)} nodes, not 2")
        if side != instance.nodes[1]:
            raise CheckError(f"capacitor {instance.name} has its MINUS plate on {instance.nodes[1]}, "
                             f"where the budget file puts the plate on {side}")
    for name in budgets.plates:
        if name not in by_name or by_name[name].model != "cap_cmim":
            raise CheckError(f"capacitor {name} of the budget file is missing from the netlist")


def added(budgets, found):
    """The capacitors that the budgets add, as (name, node, node, fF)."""
    check(budgets, found)
    extra = []
    for route in budgets.routes:
        for node in route.nodes:
            extra.append((f"CROUTE_{node}", node, GROUND, route.femtofarads / len(route.nodes)))
    for entry in budgets.metal:
        for number, (first, second, value) in enumerate(entry.capacitors, 1):
            extra.append((f"CMETAL_{entry.device}_{number}", first, second, value))
    for instance in capacitors(found):
        side = budgets.plates[instance.name]
        value = units(instance) * plate_ff(length_um(instance, "w"), length_um(instance, "l"))
        if side != GROUND:
            extra.append((f"CPLATE_{instance.name}", side, GROUND, value))
    return extra


def annotate(text, budgets, cell="balun"):
    """The netlist with the budgets' capacitors added before the subcircuit's .ends."""
    extra = added(budgets, instances(text, cell))
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].strip().lower() == ".ends")
    inserted = ["* wiring budgets, device metal and plates added by sunweave.budgets"]
    inserted += [f"{name} {first} {second} {value:.4f}f" for name, first, second, value in extra]
    return "\n".join(lines[:end] + inserted + lines[end:]) + "\n"
