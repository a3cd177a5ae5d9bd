# --------------------------------------------------------------------------
# mismatch.py
# Mirror and emitter array sigma from the kit's mismatch
# --------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from sunweave.checks import emitters, string
from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import (CheckError, read_demo, read_log_figures, read_log_text, read_report_figure,
                              read_subcircuit_text)
from sunweave.checks.pair import read_parameter
from sunweave.models import RES_CORNERS, read_model, read_sheet_resistance

KIT_MODELS = ("libs.tech", "ngspice", "models")

MOS_PARAMETERS = "sg13g2_moslv_mismatch.lib"
MOS_MODELS     = "sg13g2_moslv_mod_mismatch.lib"
MOS_CELL       = "sg13_lv_nmos"
MOS_PREFIX     = "sg13g2_lv_nmos"
HBT_MODELS     = "sg13g2_hbt_mod_mismatch.lib"
HBT_CELL       = "npn13G2"
RES_TYPICAL    = "res_typ"

MIRROR_BENCH  = "mirror"
EMITTER_BENCH = "emitters"
TYPICAL       = "tt"
MIRROR_ROW    = "spec.mirror_match"
EMITTER_ROW   = "spec.emitter_match"

MIRROR_FIGURES = ("unit_gm_id", "unit_probe_ratio")

# The unit probe carries the reference unit's current to within 1e-5
# after extraction. A probe left at its old size when the demo unit is
# resized misses that current by far more than 1 %, and its gm/Id is then
# refused.
PROBE_TOLERANCE = 0.01

UM = 1e-6

SWITCH = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)"


# --------------------------------------------------------------------------
# Kit model files
# --------------------------------------------------------------------------

def _agauss(text, path, what):
    """(mean, sigma) text of agauss(mean, sigma, mm_ok switch)."""
    match = re.fullmatch(rf"'\s*agauss\(\s*(.+?)\s*,\s*(.+?)\s*,\s*{SWITCH}\s*\)\s*'", text.strip())
    if not match:
        raise CheckError(f"kit model file {path} gives {what} as {text.strip()}, not agauss(mean, sigma, mm_ok)")
    return match.group(1), match.group(2)


def read_qarea_sigma(models):
    """Relative sigma of the npn13G2 area factor, drawn once per instance."""
    path = Path(models) / HBT_MODELS
    block = read_subcircuit_text(path, HBT_CELL)
    found = re.findall(r"^\s*\.param\s+qarea\s*=\s*(.+?)\s*$", block, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"subcircuit {HBT_CELL} in {path} has {len(found)} lines for .param qarea, not 1")
    mean, sigma = _agauss(found[0], path, "qarea")
    try:
        mean, sigma = float(mean), float(sigma)
    except ValueError:
        raise CheckError(f"kit model file {path} gives qarea as {found[0]}, "
                         "whose mean and sigma are no numbers") from None
    if mean != 1 or not (math.isfinite(sigma) and sigma > 0):
        raise CheckError(f"kit model file {path} gives qarea as {found[0]}, not a mean of 1 and a positive sigma")

    # The area factor must reach the device as its area, with m = 1, for
    # the sigma to hold once per instance whatever Nx.
    devices = re.findall(r"^\s*Q\S*\s.*$", block, re.MULTILINE | re.IGNORECASE)
    if len(devices) != 1 or not re.search(r"\barea\s*=\s*qarea\b", devices[0], re.IGNORECASE) \
            or not re.search(r"\bm\s*=\s*1\b", devices[0], re.IGNORECASE):
        raise CheckError(f"subcircuit {HBT_CELL} in {path} does not draw one device with m=1 area=qarea")
    return sigma


def read_mos_mismatch(models):
    """The four lv nmos mismatch parameters and the area factor of their scaling.

    delvto and factuo are in V um and um, dw and dl in m, each as the kit's
    parameter file gives it. The area factor turns m*l*w in m2 into the
    area that the model file divides by.
    """
    parameters = Path(models) / MOS_PARAMETERS
    values = {name: read_parameter(parameters, f"{MOS_PREFIX}_{name}_mm")
              for name in ("delvto", "factuo", "dw", "dl")}

    path = Path(models) / MOS_MODELS
    block = read_subcircuit_text(path, MOS_CELL)
    expressions = re.findall(r"\b(delvto|factuo|w|l)\s*=\s*('\s*agauss\([^']*')", block, re.IGNORECASE)
    scaled = rf"{MOS_PREFIX}_(\w+)_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*({emitters.NUMBER})\s*\)"
    forms = {"delvto": ("0", "delvto"), "factuo": ("1", "factuo"), "w": ("w", "dw"), "l": ("l", "dl")}
    factors, seen = set(), set()
    for name, text in expressions:
        name = name.lower()
        mean, sigma = _agauss(text, path, f"{name} of {MOS_CELL}")
        expected_mean, parameter = forms[name]
        if name in ("delvto", "factuo"):
            match = re.fullmatch(scaled, sigma)
            if mean != expected_mean or not match or match.group(1) != parameter:
                raise CheckError(f"kit model file {path} gives {name} of {MOS_CELL} as {text}, not "
                                 f"agauss({expected_mean}, {MOS_PREFIX}_{parameter}_mm/sqrt(m*l*w*factor), mm_ok)")
            factors.add(float(match.group(2)))
        elif mean != expected_mean or sigma != f"{MOS_PREFIX}_{parameter}_mm":
            raise CheckError(f"kit model file {path} gives {name} of {MOS_CELL} as {text}, not "
                             f"agauss({expected_mean}, {MOS_PREFIX}_{parameter}_mm, mm_ok)")
        seen.add(name)
    missing = sorted(set(forms) - seen)
    if missing:
        raise CheckError(f"subcircuit {MOS_CELL} in {path} draws no {', '.join(missing)} with agauss")
    if len(factors) != 1 or not next(iter(factors)) > 0:
        raise CheckError(f"subcircuit {MOS_CELL} in {path} scales delvto and factuo by {len(factors)} area factors, "
                         "not one positive factor")
    values["area_factor"] = factors.pop()
    return values


def kit_folder(models):
    """The kit folder above the models folder, where the rppd reader looks."""
    models = Path(os.path.abspath(models))
    if models.parts[-len(KIT_MODELS):] != KIT_MODELS:
        raise CheckError(f"models folder {models} is not the {'/'.join(KIT_MODELS)} folder of a kit")
    return models.parents[len(KIT_MODELS) - 1]


def resistor_sigma_pct(models, w_um, l_um, temperature):
    """Relative sigma of one rppd resistor of the kit, heads included, in %."""
    kit = kit_folder(models)
    model = read_model(kit)
    rsh = read_sheet_resistance(kit / RES_CORNERS, RES_TYPICAL)
    segment = {"segment_w": w_um, "segment_l": l_um, "parallel": 1}
    return string.segment_sigma_pct(model, rsh, segment, temperature)


# --------------------------------------------------------------------------
# Project inputs
# --------------------------------------------------------------------------

def read_mirror_log(path):
    """gm/Id of the mirror unit probe, refused unless the probe carries the unit's current."""
    figures = read_log_figures(path, MIRROR_FIGURES)
    if not figures["unit_gm_id"] > 0:
        raise CheckError(f"bench log {path} gives unit_gm_id as {figures['unit_gm_id']!r}, which is not positive")
    if abs(figures["unit_probe_ratio"] - 1) > PROBE_TOLERANCE:
        raise CheckError(f"bench log {path} gives unit_probe_ratio as {figures['unit_probe_ratio']:g}: "
                         "the unit probe of the bench does not have the size of the demo unit")
    return figures["unit_gm_id"]


def read_emitter_log(path):
    """(emitter resistor drop in V, analysis temperature in C) of one emitters bench log."""
    text = read_log_text(path)
    values = emitters.read_log(path, (), operating_point=True)

    # The bench echoes the operating point in plain decimals, so a log cut
    # inside that line still parses. The line must end before the log does.
    point = emitters.OPERATING_POINT.search(text)
    if text[point.end():point.end() + 1] != "\n":
        raise CheckError(f"bench log {path} ends inside its operating point line")
    if not values["emitter"] > 0:
        raise CheckError(f"bench log {path} gives the reference emitter at {values['emitter']} V, "
                         "which is no drop across a conducting emitter resistor")
    if not values["temperature"] > -emitters.KELVIN:
        raise CheckError(f"bench log {path} names an analysis temperature of {values['temperature']} C")
    return values["emitter"], values["temperature"]


# --------------------------------------------------------------------------
# Estimates
# --------------------------------------------------------------------------

def unit_terms_pct(mos, w_um, l_um, gm_id):
    """Drain current sigma terms of one device at a fixed gate voltage, in %."""
    area = w_um * UM * l_um * UM * mos["area_factor"]
    return {
        "threshold": 100 * gm_id * mos["delvto"] / math.sqrt(area),
        "mobility":  100 * mos["factuo"] / math.sqrt(area),
        "width":     100 * mos["dw"] / (w_um * UM),
        "length":    100 * mos["dl"] / (l_um * UM),
    }


def unit_sigma_pct(mos, w_um, l_um, gm_id):
    """Relative drain current sigma of one device at a fixed gate voltage.

    The drain current moves by -gm/Id dVth + dfactuo + dw/w - dl/l, four
    independent draws of the kit. The extracted layout splits each unit into
    its fingers. That leaves the area terms as they are and moves the w and l
    terms by the square root of the finger count, far below the threshold
    term.
    """
    return math.sqrt(sum(term ** 2 for term in unit_terms_pct(mos, w_um, l_um, gm_id).values()))


def mirror_sigma_pct(unit_sigma, references, outputs):
    """Sigma of the output to reference ratio of units mirrored from a common gate.

    The reference units hold their summed current, which takes out their
    mean draw, and the output keeps the mean draw of its own units. The two
    means spread by the unit sigma over the square roots of the counts.
    Serves any mirror of equal units, a long-L sink of r units from one
    diode unit included.
    """
    return unit_sigma * math.sqrt(1 / references + 1 / outputs)


def thermal_voltage(temperature):
    return emitters.BOLTZMANN * (temperature + emitters.KELVIN) / emitters.CHARGE


def area_share(drop, temperature):
    """k = 1/(1 + V_RE/Vt), the share of an area error that reaches the current."""
    return 1 / (1 + drop / thermal_voltage(temperature))


def emitter_sigma_pct(qarea_sigma, resistor_sigma, drop, temperature, references, ratio):
    """Sigma of the tail to reference ratio of the emitter array, in %.

    One unit carries I = qarea Is exp((Vb - I R)/Vt), so dI/I = k dqarea -
    (1 - k) dR/R + k dVb/Vt with k = 1/(1 + I R/Vt). The base line moves so
    that the references keep their summed current, and the unit sigma
    spreads over the reference and tail counts as in a mirror. The model's
    own emitter resistance re, which also scales with qarea, and its
    ideality nf are left out. Both raise the area share, re by about a tenth
    where I re is 15 % of V_RE and an nf of 1.02 by 1 %.
    """
    share = area_share(drop, temperature)
    unit = math.hypot(share * qarea_sigma, (1 - share) * resistor_sigma)
    return mirror_sigma_pct(unit, references, references * ratio)


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(spec, report, mirror_demo, emitter_demo, models):
    """Rows of (cell, row, estimate, sampled, two lines of inputs); raises CheckError on a bad input."""
    spec = Path(spec)
    rows = []

    mirror = read_demo(mirror_demo, ("ratio", "references"), ("w", "l"))
    mos = read_mos_mismatch(models)
    gm_id = read_mirror_log(spec / MIRROR_BENCH / TYPICAL / "run.log")
    terms = unit_terms_pct(mos, mirror["w"], mirror["l"], gm_id)
    unit = unit_sigma_pct(mos, mirror["w"], mirror["l"], gm_id)
    references, outputs = mirror["references"], mirror["references"] * mirror["ratio"]
    estimate = mirror_sigma_pct(unit, references, outputs)
    notes = (f"unit {mirror['w']:g}/{mirror['l']:g} um at gm/Id {gm_id:.4g} 1/V, "
             f"{references} reference and {outputs} output units",
             ", ".join(f"{name} {value:.4f} %" for name, value in terms.items()) + f", unit {unit:.4f} %")
    rows.append(("cascode_mirror", MIRROR_ROW, estimate, read_report_figure(report, MIRROR_ROW), notes))

    array = read_demo(emitter_demo, ("ratio", "references"), ("resistor_w", "resistor_l"))
    qarea = 100 * read_qarea_sigma(models)
    drop, temperature = read_emitter_log(spec / EMITTER_BENCH / TYPICAL / "run.log")
    resistor = resistor_sigma_pct(models, array["resistor_w"], array["resistor_l"], temperature)
    references, ratio = array["references"], array["ratio"]
    estimate = emitter_sigma_pct(qarea, resistor, drop, temperature, references, ratio)
    notes = (f"V_RE {drop * 1000:.2f} mV, Vt {thermal_voltage(temperature) * 1000:.2f} mV at {temperature:g} C, "
             f"{references} reference and {references * ratio} output units",
             f"k {area_share(drop, temperature):.4f}, qarea {qarea:.4f} %, "
             f"rppd {array['resistor_w']:g}/{array['resistor_l']:g} um {resistor:.4f} %")
    rows.append(("emitter_array", EMITTER_ROW, estimate, read_report_figure(report, EMITTER_ROW), notes))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.mismatch",
                                     description="mirror and emitter array sigma against the kit's mismatch")
    parser.add_argument("spec", help="signoff spec folder, with mirror/tt/run.log and emitters/tt/run.log")
    parser.add_argument("report", help="signoff report.json with spec.mirror_match and spec.emitter_match")
    parser.add_argument("mirror_demo", help="demo parameters of the mirror, with w, l, ratio and references")
    parser.add_argument("emitter_demo", help="demo parameters of the array, with ratio, references and resistor size")
    parser.add_argument("--models", required=True, help="the kit's ngspice models folder")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.spec, arguments.report, arguments.mirror_demo, arguments.emitter_demo,
                     arguments.models)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for cell, _, _, _, notes in rows:
        print(f"{cell:16}{notes[0]}")
        print(f"{'':16}{notes[1]}")
    print()
    print(f"{'cell':16}{'row':20}{'estimate_pct':>14}{'sampled_pct':>14}{'ratio':>9}  within")
    failed = 0
    for cell, row, estimate, sampled, _ in rows:
        within = judge(sampled, estimate)
        print(f"{cell:16}{row:20}{estimate:14.4f}{sampled:14.4f}{sampled / estimate:9.4f}  "
              f"{'PASS' if within else 'FAIL'}")
        failed += not within
    if failed:
        print(f"FAIL {failed} of {len(rows)} sampled sigmas lie outside a factor of {BAND:g} of their estimates")
        return 1
    print(f"PASS every sampled sigma lies within a factor of {BAND:g} of its estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
