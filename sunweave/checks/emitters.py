# --------------------------------------------------------------------------
# emitters.py
# Emitter array ratio error against hand estimates
# --------------------------------------------------------------------------

import argparse
import ast
import math
import re
import sys
from pathlib import Path

from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import CheckError, read_demo, read_subcircuit_text

HBT_LIBRARY = "libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
HBT_CELL    = "npn13G2"
HBT_MODEL   = "npn13G2_NX_vbic"

# Model switches and corner factors taken at their typical value, one
# emitter of the demo's npn13G2 units
MODEL_SCOPE = {"nx": 1.0, "selft": 1.0, "vbic_re": 1.0}

COMPENSATED = "emitters"
PLAIN       = "emitters_plain"
CORNERS     = ("tt", "slow", "fast")
CROSSINGS   = ("slow_temp_-40_vdd_1.14",)

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OPERATING_POINT = re.compile(rf"^operating point in A and V, reference current ({NUMBER}), "
                             rf"base ({NUMBER}), reference emitter ({NUMBER})\s*$", re.MULTILINE)
TEMPERATURE = re.compile(rf"^Doing analysis at TEMP = ({NUMBER})", re.MULTILINE)


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def _evaluate(text, scope, name):
    """A model value: a number or a quoted arithmetic expression of known names."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in scope:
            return scope[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: left.__add__, ast.Sub: left.__sub__, ast.Mult: left.__mul__,
                          ast.Div: left.__truediv__, ast.Pow: left.__pow__}
            return operations[type(node.op)](right)
        raise CheckError(f"model parameter {name} = {text} is no arithmetic of {', '.join(sorted(scope))}")

    try:
        return value(ast.parse(text.strip("'\""), mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise CheckError(f"model parameter {name} = {text} cannot be evaluated") from None


def read_model(path, names=("vef", "xis", "ea", "nf", "rth", "re")):
    """Parameters of the kit's npn13G2 VBIC model, evaluated for one emitter."""
    block = read_subcircuit_text(path, HBT_CELL)
    found = re.findall(rf"^\.model\s+{HBT_MODEL}\s+npn\s*\n((?:\+.*\n)+)", block, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"subcircuit {HBT_CELL} in {path} has {len(found)} models {HBT_MODEL}, not 1")
    lines = {}
    for line in found[0].splitlines():
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(.+?)\s*", line)
        if match:
            lines[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in lines:
            raise CheckError(f"kit model {HBT_MODEL} in {path} has no parameter {name}")
        values[name] = _evaluate(lines[name], MODEL_SCOPE, name)
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise CheckError(f"kit model {HBT_MODEL} gives {name} as {values[name]}, which is not positive")
    return values


def read_log(path, figures, operating_point=False):
    """Figures printed once each as 'name = number', the temperature and, if asked, the operating point."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"run log {path} cannot be read: {error.strerror}") from None
    values = {}
    for name in figures:
        found = re.findall(rf"^{name}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"run log {path} prints {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise CheckError(f"run log {path} gives {name} as {found[0]!r}, which is no number") from None
        if not math.isfinite(values[name]):
            raise CheckError(f"run log {path} gives {name} as {found[0]}, which is not finite")
    temperatures = TEMPERATURE.findall(text)
    if len(set(temperatures)) != 1:
        raise CheckError(f"run log {path} names {len(set(temperatures))} analysis temperatures, not 1")
    values["temperature"] = float(temperatures[0])
    if operating_point:
        found = OPERATING_POINT.findall(text)
        if len(found) != 1:
            raise CheckError(f"run log {path} has {len(found)} operating point lines, not 1")
        values["reference"], values["base"], values["emitter"] = (float(value) for value in found[0])
    return values


# --------------------------------------------------------------------------
# Estimates
# --------------------------------------------------------------------------

def plain_error_pct(ratio, beta):
    """Ratio error of the uncompensated array: every base current comes out of the reference."""
    if not beta > 0:
        raise CheckError(f"beta {beta} is not positive")
    return (ratio + 1) / beta * 100


def compensated_error_pct(model, temperature_c, reference, base, emitter, vce_tail, vce_reference):
    """Ratio error that the compensation leaves: the tail runs at a higher Vce than QREF.

    The extra power heats each tail device by Rth Ic dVce, and the Early
    effect adds dVce / VEF. Both raise the tail's saturation current, and the
    emitter degeneration divides the rise by 1 + gm RE.
    """
    if not (reference > 0 and emitter > 0 and base > emitter):
        raise CheckError(f"operating point (reference {reference} A, base {base} V, emitter {emitter} V) "
                         "is not that of a conducting QREF")
    kelvin = temperature_c + KELVIN
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    slope = model["nf"] * thermal_voltage
    vbe = base - emitter - reference * model["re"]
    heating = (model["xis"] + (model["ea"] - vbe) / thermal_voltage) / (model["nf"] * kelvin)
    per_volt = reference * model["rth"] * heating + 1 / model["vef"]
    degeneration = 1 + emitter / slope + reference * model["re"] / slope
    return abs((vce_tail - vce_reference) * per_volt / degeneration) * 100


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(spec, demo, models, corners=CORNERS, crossings=CROSSINGS):
    """Rows of (bench, corner, measured, estimate) for every run; raises CheckError on a bad input."""
    counts = read_demo(demo, ("ratio", "references"))
    ratio, references = counts["ratio"], counts["references"]
    model = read_model(models)
    rows = []
    for corner in corners:
        run = read_log(Path(spec) / PLAIN / corner / "run.log", ("ratio_error_pct", "beta_mean"))
        rows.append((PLAIN, corner, run["ratio_error_pct"], plain_error_pct(ratio, run["beta_mean"])))
        _positive(rows[-1])
    for corner in (*corners, *crossings):
        run = read_log(Path(spec) / COMPENSATED / corner / "run.log",
                       ("ratio_error_pct", "vce_tail_v", "vce_ref_v"), operating_point=True)
        estimate = compensated_error_pct(model, run["temperature"], run["reference"] / references, run["base"],
                                         run["emitter"], run["vce_tail_v"], run["vce_ref_v"])
        rows.append((COMPENSATED, corner, run["ratio_error_pct"], estimate))
        _positive(rows[-1])
    return rows


def _positive(row):
    bench, corner, measured, estimate = row
    if measured < 0:
        raise CheckError(f"{bench} at {corner} prints a ratio error of {measured}, which is no magnitude")
    if not estimate > 0:
        raise CheckError(f"{bench} at {corner} has an estimate of {estimate}, so no ratio can be judged")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.emitters",
                                     description="emitter array ratio error against hand estimates")
    parser.add_argument("spec", help="signoff spec folder, with emitters/CORNER/run.log and emitters_plain/CORNER/run.log")
    parser.add_argument("demo", help="demo parameters of the array, with ratio and references")
    parser.add_argument("--models", required=True, help="the kit's sg13g2_hbt_mod.lib")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.spec, arguments.demo, arguments.models)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{'bench':16}{'corner':26}{'measured_pct':>14}{'estimate_pct':>14}{'ratio':>8}")
    failed = 0
    for bench, corner, measured, estimate in rows:
        print(f"{bench:16}{corner:26}{measured:14.4f}{estimate:14.4f}{measured / estimate:8.3f}")
        failed += not judge(measured, estimate)
    if failed:
        print(f"FAIL {failed} of {len(rows)} errors lie outside a factor of {BAND:g} of their estimates")
        return 1
    print(f"PASS every error lies within a factor of {BAND:g} of its estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
