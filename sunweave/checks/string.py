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
from sunweave.checks.figures import CheckError, read_kit_file, read_log_figures, read_log_text, read_report_figure
from sunweave.checks.figures import read_demo as read_demo_values, read_subcircuit_text

BENCH       = "string"
CORNERS     = ("tt", "slow", "fast")
TYPICAL     = "tt"
MATCH_ROW   = "spec.string_match"
SUBCIRCUIT  = "rppd"
MODEL       = "res_rppd"

RES_CORNERS  = "libs.tech/ngspice/models/cornerRES.lib"
RES_MODELS   = "libs.tech/ngspice/models/resistors_mod.lib"
RES_MISMATCH = "libs.tech/ngspice/models/resistors_mod_mismatch.lib"
R3_CMC       = "libs.tech/verilog-a/r3_cmc/r3_cmc.va"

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
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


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
# Kit model files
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
    lines = read_subcircuit_text(path, SUBCIRCUIT).splitlines()
    parameters, model = {}, {}
    for index, line in enumerate(lines):
        if re.match(r"\.param\s", line, re.IGNORECASE):
            parameters.update((name.lower(), value) for name, value in ASSIGNMENT.findall(_statement(lines, index)))
        elif re.match(rf"\.model\s+{MODEL}\s", line, re.IGNORECASE):
            model.update((name.lower(), value) for name, value in ASSIGNMENT.findall(_statement(lines, index)))
    if not model:
        raise CheckError(f"subcircuit {SUBCIRCUIT} in {path} has no model {MODEL}")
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
    raise CheckError(f"model {MODEL} in {path} has no parameter {name}, and r3_cmc no default for it")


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
        raise CheckError(f"subcircuit {SUBCIRCUIT} in {models} gives weff as {parameters.get('weff')!r}, "
                         "not w plus an offset")
    if "rzspec" not in parameters:
        raise CheckError(f"subcircuit {SUBCIRCUIT} in {models} has no parameter rzspec")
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
            raise CheckError(f"model {MODEL} in {mismatch_models} gives {name} as {values[name]}, "
                             "which is not positive")
    if values["mismatch_geometry"] != 0:
        raise CheckError(f"model {MODEL} sets sw_mmgeo to {values['mismatch_geometry']:g}: the estimate "
                         "takes the drawn geometry of sw_mmgeo = 0")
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
