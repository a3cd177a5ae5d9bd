# --------------------------------------------------------------------------
# string.py
# Resistor string taps, current and match against hand estimates
# --------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import CheckError, read_log_figures, read_log_text, read_report_figure
from sunweave.checks.figures import read_demo as read_demo_values
from sunweave.models import RES_CORNERS, read_model, read_sheet_resistance

BENCH       = "string"
CORNERS     = ("tt", "slow", "fast")
TYPICAL     = "tt"
MATCH_ROW   = "spec.string_match"

# A tap off by a factor of 2 or taken from another section misses its
# share by at least 1/(2n) of the supply, 12.5 % for the demo's four
# sections, while the extracted string divides to within 1e-4 %.
TAP_TOLERANCE = 0.01

# The current estimate leaves out self-heating and the voltage dependence
# of the body, which the runs put below 0.01 %. A head resistance left
# out costs 3 % and a wrong corner library 10 %.
CURRENT_TOLERANCE = 0.02

DEMO_COUNTS = ("segments", "taps", "parallel")
DEMO_SIZES  = ("segment_w", "segment_l")

TEMPERATURE = re.compile(r"^Doing analysis at TEMP = ([-+]?\d+\.?\d*)", re.MULTILINE)


# --------------------------------------------------------------------------
# Project inputs
# --------------------------------------------------------------------------

def _read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"{what} {path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{what} {path} is not TOML: {error}") from None


def read_demo(path):
    """Segment size in um and the counts of the demo string."""
    values = read_demo_values(path, DEMO_COUNTS, DEMO_SIZES)
    if values["segments"] % values["taps"] or values["taps"] % 2:
        raise CheckError(f"demo parameters {path} give {values['segments']} segments in {values['taps']} taps, "
                         "which is no even number of equal sections")
    return values


def read_corners(path):
    """Supply and resistor library section of each corner of the limits file."""
    limits = _read_toml(path, "limits file")
    corners = {}
    for corner in limits.get("corner", []):
        name, vdd = corner.get("name"), corner.get("vdd")
        if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or not vdd > 0:
            raise CheckError(f"limits file {path} gives corner {name} no positive vdd")
        corners[name] = {"vdd": float(vdd), "section": f"res_{corner.get('res', 'typ')}"}
    for name in CORNERS:
        if name not in corners:
            raise CheckError(f"limits file {path} has no corner {name}")
    return corners


def read_log(path, taps):
    """Tap voltages, string current and analysis temperature of one run log."""
    text = read_log_text(path)
    names = [f"tap{tap}_v" for tap in range(1, taps + 1)] + ["string_current_ua"]
    values = read_log_figures(path, names, text)
    if not values["string_current_ua"] > 0:
        raise CheckError(f"bench log {path} gives string_current_ua as {values['string_current_ua']}, "
                         "which is not positive")
    temperatures = set(TEMPERATURE.findall(text))
    if len(temperatures) != 1:
        raise CheckError(f"bench log {path} names {len(temperatures)} analysis temperatures, not 1")
    values["temperature"] = float(temperatures.pop())
    return values


# --------------------------------------------------------------------------
# Estimates
# --------------------------------------------------------------------------

def segment_resistance(model, rsh, w, l, temperature):
    """Body and both heads of one segment in ohm, at a temperature in C."""
    warming = temperature - model["tnom"]
    body = rsh * l / (w + model["width_offset"] + model["xw"])
    body *= 1 + warming * (model["tc1"] + warming * model["tc2"])
    heads = 2 * model["head"] / w * (1 + warming * (model["tc1rc"] + warming * model["tc2rc"]))
    return body, heads


def string_current_ua(model, rsh, demo, temperature, supply):
    body, heads = segment_resistance(model, rsh, demo["segment_w"], demo["segment_l"], temperature)
    return supply / (demo["segments"] * (body + heads) / demo["parallel"]) * 1e6


def segment_sigma_pct(model, rsh, demo, temperature):
    """Relative sigma of one series position, the head resistance included.

    r3_cmc varies rsh over the drawn area and adds an absolute error to the
    width and length, each over the square root of the other side. Its drawn
    width is the W that the subcircuit hands it.
    """
    w, l = demo["segment_w"], demo["segment_l"]
    drawn = w + model["width_offset"]
    effective = drawn + model["xw"]
    sheet = model["smm_rsh"] / math.sqrt(l * drawn)
    width = 100 * model["smm_w"] / math.sqrt(l) / effective
    length = 100 * model["smm_l"] / math.sqrt(drawn) / l
    body, heads = segment_resistance(model, rsh, w, l, temperature)
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2) * body / (body + heads) / math.sqrt(demo["parallel"])


def middle_tap_sigma_pct(segment_sigma, segments, taps):
    """Sigma of V(Tk)/V at the middle tap, in % of the supply."""
    n = segments
    k = segments // taps * (taps // 2)
    return segment_sigma * math.sqrt(k * (n - k) / n ** 3)


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(spec, report, demo_path, limits, kit):
    """Rows of (check, corner, figure, measured, estimate, passed); raises CheckError on a bad input."""
    demo = read_demo(demo_path)
    corners = read_corners(limits)
    model = read_model(kit)
    taps, section = demo["taps"], demo["segments"] // demo["taps"]
    rows = []
    runs = {}
    for corner in CORNERS:
        run = read_log(Path(spec) / BENCH / corner / "run.log", taps)
        runs[corner] = run
        supply = corners[corner]["vdd"]
        for tap in range(1, taps + 1):
            measured = run[f"tap{tap}_v"]
            estimate = supply * tap * section / demo["segments"]
            rows.append(("tap", corner, f"tap{tap}_v", measured, estimate,
                         abs(measured - estimate) <= TAP_TOLERANCE * supply))
        rsh = read_sheet_resistance(Path(kit) / RES_CORNERS, corners[corner]["section"])
        estimate = string_current_ua(model, rsh, demo, run["temperature"], run[f"tap{taps}_v"])
        measured = run["string_current_ua"]
        rows.append(("current", corner, "string_current_ua", measured, estimate,
                     abs(measured / estimate - 1) <= CURRENT_TOLERANCE))

    rsh = read_sheet_resistance(Path(kit) / RES_CORNERS, corners[TYPICAL]["section"])
    segment = segment_sigma_pct(model, rsh, demo, runs[TYPICAL]["temperature"])
    estimate = middle_tap_sigma_pct(segment, demo["segments"], taps)
    measured = read_report_figure(report, MATCH_ROW)
    rows.append(("match", TYPICAL, MATCH_ROW, measured, estimate, judge(measured, estimate)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.string",
                                     description="resistor string taps, current and match against hand estimates")
    parser.add_argument("spec", help="signoff spec folder, with string/CORNER/run.log")
    parser.add_argument("report", help="signoff report.json")
    parser.add_argument("demo", help="demo parameters of the string")
    parser.add_argument("--limits", required=True, help="limits file with the corners")
    parser.add_argument("--kit", required=True, help="the ihp-sg13g2 kit folder under PDK_ROOT")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.spec, arguments.report, arguments.demo, arguments.limits, arguments.kit)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    limits = {"tap": f"{TAP_TOLERANCE * 100:g} % of the supply",
              "current": f"{CURRENT_TOLERANCE * 100:g} %",
              "match": f"a factor of {BAND:g}"}
    print(f"{'check':9}{'corner':8}{'figure':20}{'measured':>12}{'estimate':>12}{'ratio':>9}  within")
    failed = 0
    for kind, corner, figure, measured, estimate, passed in rows:
        print(f"{kind:9}{corner:8}{figure:20}{measured:12.6g}{estimate:12.6g}{measured / estimate:9.4f}  "
              f"{'yes' if passed else 'NO'}, {limits[kind]}")
        failed += not passed
    if failed:
        print(f"FAIL {failed} of {len(rows)} figures lie outside their tolerance")
        return 1
    print("PASS every figure lies within its tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
