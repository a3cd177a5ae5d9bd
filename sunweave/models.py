# --------------------------------------------------------------------------
# models.py
# Readers of the kit's rppd and cap_cmim model files
# --------------------------------------------------------------------------

import ast
import math
import re
from pathlib import Path

from sunweave.checks.figures import CheckError, read_kit_file, read_subcircuit_text

# rppd, from the kit folder
RES_CORNERS    = "libs.tech/ngspice/models/cornerRES.lib"
RES_MODELS     = "libs.tech/ngspice/models/resistors_mod.lib"
RES_MISMATCH   = "libs.tech/ngspice/models/resistors_mod_mismatch.lib"
R3_CMC         = "libs.tech/verilog-a/r3_cmc/r3_cmc.va"
RES_SUBCIRCUIT = "rppd"
RES_MODEL      = "res_rppd"

# cap_cmim, from the ngspice models folder
CAP_CORNERS    = "cornerCAP.lib"
CAP_MODELS     = "capacitors_mod.lib"
CAP_MISMATCH   = "capacitors_mod_mismatch.lib"
CAP_SUBCIRCUIT = "cap_cmim"
CAP_CORE       = "cmim_core"

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")

# --------------------------------------------------------------------------
# rppd
# --------------------------------------------------------------------------

def _number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"kit model file {path} gives {name} as {text!r}, which is no number") from None
    if not math.isfinite(value):
        raise CheckError(f"kit model file {path} gives {name} as {text}, which is not finite")
    return value


def read_sheet_resistance(path, section):
    """rsh_rppd of one section of the kit's cornerRES.lib."""
    text = read_kit_file(path)
    blocks = re.findall(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(blocks) != 1:
        raise CheckError(f"kit model file {path} has {len(blocks)} sections {section}, not 1")
    found = re.findall(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", blocks[0], re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"section {section} of {path} has {len(found)} lines for rsh_rppd, not 1")
    value = _number(path, "rsh_rppd", found[0])
    if not value > 0:
        raise CheckError(f"section {section} of {path} gives rsh_rppd as {value}, which is not positive")
    return value


def _statement(lines, start):
    """One spice statement with its continuation lines, comments dropped."""
    text = [lines[start].split(";")[0]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text.append(line[1:].split(";")[0])
    return " ".join(text)


def read_subcircuit(path):
    """The .param and .model assignments of the kit's rppd subcircuit."""
    lines = read_subcircuit_text(path, RES_SUBCIRCUIT).splitlines()
    parameters, model = {}, {}
    for index, line in enumerate(lines):
        if re.match(r"\.param\s", line, re.IGNORECASE):
            parameters.update((name.lower(), value) for name, value in ASSIGNMENT.findall(_statement(lines, index)))
        elif re.match(rf"\.model\s+{RES_MODEL}\s", line, re.IGNORECASE):
            model.update((name.lower(), value) for name, value in ASSIGNMENT.findall(_statement(lines, index)))
    if not model:
        raise CheckError(f"subcircuit {RES_SUBCIRCUIT} in {path} has no model {RES_MODEL}")
    return parameters, model


def read_defaults(path):
    """Default values of the r3_cmc model parameters, from its Verilog-A."""
    text = read_kit_file(path)
    found = re.findall(r"^`MP[RI]\w\w\(\s*(\w+)\s*,\s*([-+.\w]+)\s*,", text, re.MULTILINE)
    if not found:
        raise CheckError(f"kit Verilog-A file {path} declares no model parameters")
    return {name.lower(): value for name, value in found}


def _model_value(path, model, defaults, name):
    """A model card value, or the r3_cmc default where the card gives none."""
    if name in model:
        return _number(path, name, model[name])
    if name in defaults:
        return _number(path, name, defaults[name])
    raise CheckError(f"model {RES_MODEL} in {path} has no parameter {name}, and r3_cmc no default for it")


def read_model(kit):
    """Every rppd value that the estimates need, in um, ohm and %."""
    kit = Path(kit)
    models, mismatch_models = kit / RES_MODELS, kit / RES_MISMATCH
    defaults = read_defaults(kit / R3_CMC)
    parameters, model = read_subcircuit(models)
    _, mismatch = read_subcircuit(mismatch_models)

    # The subcircuit widens w before it hands it to r3_cmc as W, and the
    # model card's xw widens it once more. The runs agree with both offsets.
    offset = re.fullmatch(r"w\+(\S+)", parameters.get("weff", ""))
    if not offset:
        raise CheckError(f"subcircuit {RES_SUBCIRCUIT} in {models} gives weff as {parameters.get('weff')!r}, "
                         "not w plus an offset")
    if "rzspec" not in parameters:
        raise CheckError(f"subcircuit {RES_SUBCIRCUIT} in {models} has no parameter rzspec")
    values = {
        "width_offset": _number(models, "weff", offset.group(1)) * 1e6,
        "head":         _number(models, "rzspec", parameters["rzspec"]) * 1e6,
        "xw":           _model_value(models, model, defaults, "xw"),
        "tnom":         _model_value(models, model, defaults, "tnom"),
        "mismatch_geometry": _model_value(models, model, defaults, "sw_mmgeo"),
    }
    for name in ("tc1", "tc2", "tc1rc", "tc2rc"):
        values[name] = _model_value(models, model, defaults, name)
    for name in ("smm_rsh", "smm_w", "smm_l"):
        values[name] = _model_value(mismatch_models, mismatch, defaults, name)
        if not values[name] > 0:
            raise CheckError(f"model {RES_MODEL} in {mismatch_models} gives {name} as {values[name]}, "
                             "which is not positive")
    if values["mismatch_geometry"] != 0:
        raise CheckError(f"model {RES_MODEL} sets sw_mmgeo to {values['mismatch_geometry']:g}: the estimate "
                         "takes the drawn geometry of sw_mmgeo = 0")
    return values


# --------------------------------------------------------------------------
# cap_cmim
# --------------------------------------------------------------------------

def _arithmetic(text, name, path):
    """A model value written as a number or as arithmetic of numbers."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: left.__add__, ast.Sub: left.__sub__, ast.Mult: left.__mul__,
                          ast.Div: left.__truediv__}
            return operations[type(node.op)](right)
        raise ValueError

    try:
        result = value(ast.parse(text.strip().strip("'\""), mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise CheckError(f"kit model file {path} gives {name} as {text!r}, which is no arithmetic of numbers") from None
    if not (math.isfinite(result) and result > 0):
        raise CheckError(f"kit model file {path} gives {name} as {result}, which is not positive")
    return result


def _block(text, start, end, path, what):
    found = re.findall(rf"^\s*{start}\b.*?^\s*{end}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"kit model file {path} has {len(found)} {what}, not 1")
    return found[0]


def _parameter(block, name, path):
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(.+?)\s*$", block, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"kit model file {path} sets {name} {len(found)} times where it is read, not once")
    return found[0]


def read_area_capacitance(models, section):
    """cap_carea of one section of cornerCAP.lib, in F per um2 of the model's l and w."""
    path = Path(models) / CAP_CORNERS
    block = _block(read_kit_file(path), rf"\.lib\s+{section}", rf"\.endl\s+{section}", path,
                   f"sections {section}")
    return _arithmetic(_parameter(block, "cap_carea", path), f"cap_carea of {section}", path)


def read_core_model(models):
    """(edge capacitance in F per um of the model's l and w, sf) of the typical cap_cmim."""
    path = Path(models) / CAP_MODELS
    text = read_kit_file(path)
    found = re.findall(rf"^\s*\.model\s+{CAP_CORE}\s+C\s*\((.*)\)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"kit model file {path} has {len(found)} models {CAP_CORE}, not 1")
    values = {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[0])}
    if values.get("CJ", "").lower() != "cap_carea":
        raise CheckError(f"kit model {CAP_CORE} in {path} takes CJ from {values.get('CJ')!r}, not cap_carea")
    if "CJSW" not in values:
        raise CheckError(f"kit model {CAP_CORE} in {path} has no CJSW")
    edge = _arithmetic(values["CJSW"], "CJSW", path)

    # The subcircuit hands the core l/sf and w/sf, so CJ is per sf squared.
    block = _block(text, rf"\.subckt\s+{CAP_SUBCIRCUIT}\s", rf"\.ends\s+{CAP_SUBCIRCUIT}", path,
                   f"subcircuits {CAP_SUBCIRCUIT}")
    cores = re.findall(rf"^\s*C\w*\s+\S+\s+\S+\s+{CAP_CORE}\s+(.*)$", block, re.MULTILINE | re.IGNORECASE)
    if not cores or any(not re.search(r"\bl\s*=\s*l/sf\s+w\s*=\s*w/sf\b", line) for line in cores):
        raise CheckError(f"subcircuit {CAP_SUBCIRCUIT} in {path} does not hand {CAP_CORE} l/sf and w/sf")
    scale = _arithmetic(_parameter(block, "sf", path), "sf", path)
    return edge, scale


def read_mismatch(models):
    """(relative sigma of one um2 of unit, area factor of l w) from the mismatch library."""
    path = Path(models) / CAP_MISMATCH
    text = read_kit_file(path)
    block = _block(text, rf"\.subckt\s+{CAP_SUBCIRCUIT}\s", rf"\.ends\s+{CAP_SUBCIRCUIT}", path,
                   f"subcircuits {CAP_SUBCIRCUIT}")
    if _parameter(block, "mm_ok", path).strip() != "1":
        raise CheckError(f"kit model file {path} switches the mismatch of {CAP_SUBCIRCUIT} off")
    switch = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)"
    match = re.fullmatch(rf"'agauss\(\s*(\S+?)\s*,\s*(\S+?)\s*,\s*{switch}\s*\)'",
                         _parameter(block, "cap_carea_mm", path).strip())
    if not match:
        raise CheckError(f"kit model file {path} gives cap_carea_mm in a form other than agauss(1, sigma, switch)")
    if _arithmetic(match.group(1), "the agauss mean of cap_carea_mm", path) != 1:
        raise CheckError(f"kit model file {path} gives cap_carea_mm a mean other than 1")
    sigma = _arithmetic(match.group(2), "the agauss sigma of cap_carea_mm", path)
    factors = re.findall(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*(\S+?)\)\)'", block)
    cores = re.findall(rf"^\s*C\w*\s+\S+\s+\S+\s+{CAP_CORE}\b", block, re.MULTILINE | re.IGNORECASE)
    if not factors or len(factors) != len(cores) or len(set(factors)) != 1:
        raise CheckError(f"kit model file {path} scales cap_carea_mm in a form other than "
                         "1 + (cap_carea_mm - 1) / sqrt(l w factor)")
    return sigma, _arithmetic(factors[0], "the area factor of the mismatch scale", path)
