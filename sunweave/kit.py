# --------------------------------------------------------------------------
# kit.py
# SG13G2 layers, rules, PCells and device cells
# --------------------------------------------------------------------------

import json
import os
from pathlib import Path
from xml.dom import minidom

import klayout.db as db

KIT_NAME       = "ihp-sg13g2"
TECHNOLOGY     = "sg13g2"
PCELL_LIBRARY  = "SG13_dev"
DEVICE_LIBRARY = "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
LAYER_MAP      = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_TABLE     = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
KLAYOUT_FOLDER = "libs.tech/klayout"

# Length suffixes of the rule table in um
LENGTH_UNITS = {"n": 1e-3, "u": 1.0, "m": 1e3}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds the process kits")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def _kit_file(root, relative):
    path = root / relative
    if not path.is_file():
        raise KitError(f"kit file {relative} is missing from {root}")
    return path


def _read_layers(path):
    """Layer names as NAME.PURPOSE from the kit's layer properties."""
    try:
        document = minidom.parse(str(path))
    except Exception as error:
        raise KitError(f"kit layer map {path} cannot be read: {error}") from None
    layers = {}
    for entry in document.getElementsByTagName("properties"):
        names = entry.getElementsByTagName("name")
        sources = entry.getElementsByTagName("source")
        if not names or not sources or not names[0].firstChild or not sources[0].firstChild:
            continue
        name = names[0].firstChild.nodeValue.strip()
        source = sources[0].firstChild.nodeValue.strip()
        layer, _, datatype = source.partition("/")
        if "." in name and layer.isdigit() and datatype.isdigit():
            layers[name] = (int(layer), int(datatype))
    if "Activ.drawing" not in layers or "Metal1.drawing" not in layers:
        raise KitError(f"kit layer map {path} has no Activ or Metal1 layer")
    return layers


def _read_rules(path):
    try:
        rules = json.loads(path.read_text())["techParams"]
    except Exception as error:
        raise KitError(f"kit rule table {path} cannot be read: {error}") from None
    return rules


class Kit:
    """One installed process kit: its layer map, rule table and libraries."""

    def __init__(self, name=KIT_NAME):
        root = pdk_root() / name
        if not root.is_dir():
            raise KitError(f"kit {name} is not installed under PDK_ROOT ({root.parent})")
        if name != KIT_NAME:
            raise KitError(f"kit {name} is not supported: Sunweave draws for {KIT_NAME} only")
        self.name = name
        self.root = root
        self.layers = _read_layers(_kit_file(root, LAYER_MAP))
        self.rules = _read_rules(_kit_file(root, RULE_TABLE))
        self.grid = self.rule("grid")

    # ----------------------------------------------------------------------
    # Layers and rules
    # ----------------------------------------------------------------------

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the kit's layer map")
        return self.layers[key]

    def rule(self, key):
        """A rule value in um, from the kit's rule table."""
        if key not in self.rules:
            raise KitError(f"rule {key} is not in the kit's rule table")
        value = self.rules[key]
        if isinstance(value, str):
            raise KitError(f"rule {key} is not a number in the kit's rule table: {value!r}")
        return float(value)

    def length(self, key):
        """A device limit in um from a string of the rule table such as '0.13u' or '1m'."""
        value = self.rules.get(key)
        if not isinstance(value, str) or value[-1:] not in LENGTH_UNITS:
            raise KitError(f"rule {key} is not a length such as '0.13u' in the kit's rule table: {value!r}")
        try:
            return float(value[:-1]) * LENGTH_UNITS[value[-1]]
        except ValueError:
            raise KitError(f"rule {key} is not a length such as '0.13u' in the kit's rule table: {value!r}") from None

    def count(self, key):
        """A whole-number limit of the rule table, which gives some as numbers and some as strings."""
        value = self.rules.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, str)) or not str(value).strip().isdigit():
            raise KitError(f"rule {key} is not a whole number in the kit's rule table: {value!r}")
        return int(value)

    # ----------------------------------------------------------------------
    # Libraries
    # ----------------------------------------------------------------------

    def new_layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = TECHNOLOGY
        return layout

    def pcell(self, layout, device, **parameters):
        """A variant of an SG13_dev PCell, parameters given as strings."""
        library = db.Library.library_by_name(PCELL_LIBRARY, TECHNOLOGY)
        if library is None:
            raise KitError(f"PCell library {PCELL_LIBRARY} is not loaded: run under klayout -zz "
                           f"with KLAYOUT_PATH at $PDK_ROOT/{self.name}/{KLAYOUT_FOLDER}")
        declaration = library.layout().pcell_declaration(device)
        if declaration is None:
            raise KitError(f"PCell {device} is not in library {PCELL_LIBRARY}")
        known = {spec.name for spec in declaration.get_parameters()}
        for key, value in parameters.items():
            if key not in known:
                raise KitError(f"PCell {device} has no parameter {key}")
            if not isinstance(value, str):
                raise KitError(f"PCell {device} parameter {key} must be a string such as '2u', not {value!r}")
        cell = layout.create_cell(device, PCELL_LIBRARY, parameters)
        if cell is None:
            raise KitError(f"PCell {device} could not be made with {parameters}")
        return cell

    def device_cell(self, layout, name):
        """A copy of one of the kit's own device cells from sg13g2_pr.gds."""
        path = _kit_file(self.root, DEVICE_LIBRARY)
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            raise KitError(f"device cell {name} is not in {DEVICE_LIBRARY}")
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))
        return target
