# --------------------------------------------------------------------------
# bank.py
# Capacitor bank figures against the kit's cap_cmim model
# --------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from pathlib import Path

from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import CheckError, read_log_figures, read_report_figure
from sunweave.models import read_area_capacitance, read_core_model, read_mismatch

BENCH         = "bank"
REPORT_FIGURE = "spec.bank_match"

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
