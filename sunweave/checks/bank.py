# --------------------------------------------------------------------------
# bank.py
# Capacitor bank figures against the kit's cap_cmim model
# --------------------------------------------------------------------------

import argparse
import ast
import math
import re
import sys
import tomllib
from pathlib import Path

from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import CheckError, read_log_figures, read_report_figure

BENCH         = "bank"
REPORT_FIGURE = "spec.bank_match"

CORNER_LIBRARY   = "cornerCAP.lib"
MODEL_LIBRARY    = "capacitors_mod.lib"
MISMATCH_LIBRARY = "capacitors_mod_mismatch.lib"
SUBCIRCUIT       = "cap_cmim"
CORE_MODEL       = "cmim_core"

# The locked corners run cap_cmim typical at tt, best case at slow and
# worst case at fast.
CORNERS = {"tt": "cap_typ", "slow": "cap_bcs", "fast": "cap_wcs"}

# A group's capacitance passes within 5 % of its estimate. The estimate
# leaves out the wiring to MINUS, about 1 % of a unit in the demo, and the
# temperature coefficients, under 0.03 % over the corners. A factor of 2,
# and two groups of 1 and 4 units swapped, lie far outside.
TOLERANCE = 0.05

UM = 1e-6

# --------------------------------------------------------------------------
# Kit model files
# --------------------------------------------------------------------------

def _read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"{what} {path} cannot be read: {error.strerror}") from None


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
    path = Path(models) / CORNER_LIBRARY
    block = _block(_read(path, "kit model file"), rf"\.lib\s+{section}", rf"\.endl\s+{section}", path,
                   f"sections {section}")
    return _arithmetic(_parameter(block, "cap_carea", path), f"cap_carea of {section}", path)


def read_core_model(models):
    """(edge capacitance in F per um of the model's l and w, sf) of the typical cap_cmim."""
    path = Path(models) / MODEL_LIBRARY
    text = _read(path, "kit model file")
    found = re.findall(rf"^\s*\.model\s+{CORE_MODEL}\s+C\s*\((.*)\)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"kit model file {path} has {len(found)} models {CORE_MODEL}, not 1")
    values = {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[0])}
    if values.get("CJ", "").lower() != "cap_carea":
        raise CheckError(f"kit model {CORE_MODEL} in {path} takes CJ from {values.get('CJ')!r}, not cap_carea")
    if "CJSW" not in values:
        raise CheckError(f"kit model {CORE_MODEL} in {path} has no CJSW")
    edge = _arithmetic(values["CJSW"], "CJSW", path)

    # The subcircuit hands the core l/sf and w/sf, so CJ is per sf squared.
    block = _block(text, rf"\.subckt\s+{SUBCIRCUIT}\s", rf"\.ends\s+{SUBCIRCUIT}", path, f"subcircuits {SUBCIRCUIT}")
    cores = re.findall(rf"^\s*C\w*\s+\S+\s+\S+\s+{CORE_MODEL}\s+(.*)$", block, re.MULTILINE | re.IGNORECASE)
    if not cores or any(not re.search(r"\bl\s*=\s*l/sf\s+w\s*=\s*w/sf\b", line) for line in cores):
        raise CheckError(f"subcircuit {SUBCIRCUIT} in {path} does not hand {CORE_MODEL} l/sf and w/sf")
    scale = _arithmetic(_parameter(block, "sf", path), "sf", path)
    return edge, scale


def read_mismatch(models):
    """(relative sigma of one um2 of unit, area factor of l w) from the mismatch library."""
    path = Path(models) / MISMATCH_LIBRARY
    text = _read(path, "kit model file")
    block = _block(text, rf"\.subckt\s+{SUBCIRCUIT}\s", rf"\.ends\s+{SUBCIRCUIT}", path, f"subcircuits {SUBCIRCUIT}")
    if _parameter(block, "mm_ok", path).strip() != "1":
        raise CheckError(f"kit model file {path} switches the mismatch of {SUBCIRCUIT} off")
    switch = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)"
    match = re.fullmatch(rf"'agauss\(\s*(\S+?)\s*,\s*(\S+?)\s*,\s*{switch}\s*\)'",
                         _parameter(block, "cap_carea_mm", path).strip())
    if not match:
        raise CheckError(f"kit model file {path} gives cap_carea_mm in a form other than agauss(1, sigma, switch)")
    if _arithmetic(match.group(1), "the agauss mean of cap_carea_mm", path) != 1:
        raise CheckError(f"kit model file {path} gives cap_carea_mm a mean other than 1")
    sigma = _arithmetic(match.group(2), "the agauss sigma of cap_carea_mm", path)
    factors = re.findall(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*(\S+?)\)\)'", block)
    cores = re.findall(rf"^\s*C\w*\s+\S+\s+\S+\s+{CORE_MODEL}\b", block, re.MULTILINE | re.IGNORECASE)
    if not factors or len(factors) != len(cores) or len(set(factors)) != 1:
        raise CheckError(f"kit model file {path} scales cap_carea_mm in a form other than "
                         "1 + (cap_carea_mm - 1) / sqrt(l w factor)")
    return sigma, _arithmetic(factors[0], "the area factor of the mismatch scale", path)


# --------------------------------------------------------------------------
# Project inputs
# --------------------------------------------------------------------------

def read_demo(path):
    """(unit_w, unit_l, groups) of the demo bank, sides in um."""
    try:
        with open(path, "rb") as handle:
            demo = tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"demo parameters {path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"demo parameters {path} cannot be read: {error}") from None
    sides = []
    for key in ("unit_w", "unit_l"):
        value = demo.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CheckError(f"demo parameters {path} give {key} as {value!r}, which is no size in um")
        sides.append(float(value))
    groups = demo.get("groups")
    if not isinstance(groups, dict) or not groups:
        raise CheckError(f"demo parameters {path} give groups as {groups!r}, which is no table of unit counts")
    for name, count in groups.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CheckError(f"demo parameters {path} give group {name} {count!r} units, which is no count")
    return sides[0], sides[1], dict(groups)


def figure_name(group):
    return f"cap_{group.lower()}_ff"


def read_log(path, names):
    """Group capacitances printed once each in one bench log, all positive."""
    figures = read_log_figures(path, names)
    for name, value in figures.items():
        if not value > 0:
            raise CheckError(f"bench log {path} gives {name} as {value!r}, which is no capacitance")
    return figures


# --------------------------------------------------------------------------
# Estimates
# --------------------------------------------------------------------------

def group_capacitance_ff(count, unit_w, unit_l, area, edge, scale):
    """Capacitance of count units by the model's area and edge terms, in fF."""
    w, l = unit_w * UM / scale, unit_l * UM / scale
    return count * (area * w * l + edge * 2 * (w + l)) * 1e15


def ratio_sigma_pct(counts, unit_w, unit_l, sigma, factor):
    """Sigma of the ratio of two groups of independent units, in %."""
    unit = sigma / math.sqrt(unit_w * UM * unit_l * UM * factor)
    return unit * math.sqrt(sum(1 / count for count in counts)) * 100


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(spec, demo, models, report, corners=CORNERS):
    """(capacitance rows of corner, group, measured, estimate; sigma measured, estimate)."""
    unit_w, unit_l, groups = read_demo(demo)
    if len(groups) != 2:
        raise CheckError(f"demo parameters {demo} hold {len(groups)} groups: the bank bench compares two")
    edge, scale = read_core_model(models)
    rows = []
    for corner, section in corners.items():
        area = read_area_capacitance(models, section)
        figures = read_log(Path(spec) / BENCH / corner / "run.log", [figure_name(group) for group in groups])
        for group, count in groups.items():
            estimate = group_capacitance_ff(count, unit_w, unit_l, area, edge, scale)
            rows.append((corner, group, figures[figure_name(group)], estimate))
    sigma, factor = read_mismatch(models)
    estimate = ratio_sigma_pct(groups.values(), unit_w, unit_l, sigma, factor)
    return rows, (read_report_figure(report, REPORT_FIGURE), estimate)


def deviation(measured, estimate):
    return measured / estimate - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.bank",
                                     description="cap_bank group capacitances and ratio sigma against the kit's model")
    parser.add_argument("spec", help="signoff spec folder, with bank/CORNER/run.log")
    parser.add_argument("demo", help="demo parameters of the bank, with unit_w, unit_l and two groups")
    parser.add_argument("--models", required=True, help="the kit's ngspice models folder")
    parser.add_argument("--report", required=True, help="signoff report.json with the figure spec.bank_match")
    arguments = parser.parse_args(argv)
    try:
        rows, (sigma, sigma_estimate) = check(arguments.spec, arguments.demo, arguments.models, arguments.report)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':8}{'group':8}{'measured_ff':>14}{'estimate_ff':>14}{'ratio':>9}")
    failed = []
    for corner, group, measured, estimate in rows:
        print(f"{corner:8}{group:8}{measured:14.3f}{estimate:14.3f}{measured / estimate:9.4f}")
        if abs(deviation(measured, estimate)) > TOLERANCE:
            failed.append(f"{group} at {corner}")
    corner, group, measured, estimate = max(rows, key=lambda row: abs(deviation(row[2], row[3])))
    print(f"worst group: {group} at {corner}, {deviation(measured, estimate) * 100:+.3f} % from its estimate")
    print(f"{'sigma_pct':16}{sigma:14.4f}{sigma_estimate:14.4f}{sigma / sigma_estimate:9.4f}")

    if failed:
        print(f"FAIL {', '.join(failed)} outside {TOLERANCE * 100:g} % of N x (cap_carea w l + CJSW 2 (w + l))")
    if not judge(sigma, sigma_estimate):
        print(f"FAIL the bank_match sigma lies outside a factor of {BAND:g} of the kit's cap_carea_mm estimate")
    if failed or not judge(sigma, sigma_estimate):
        return 1
    print(f"PASS every group lies within {TOLERANCE * 100:g} % of its estimate, and the sigma within "
          f"a factor of {BAND:g} of its estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
