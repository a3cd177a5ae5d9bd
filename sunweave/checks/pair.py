# --------------------------------------------------------------------------
# pair.py
# Pair offset hand check against the kit's mismatch parameters
# --------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import CheckError, read_report_figure

MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
THRESHOLD_PARAMETER = "sg13g2_lv_nmos_delvto_mm"
REPORT_FIGURE = "spec.pair_offset"


def read_parameter(path, name):
    """One .param value from a kit model file, as a float."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"kit model file {path} cannot be read: {error.strerror}") from None
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"kit model file {path} has {len(found)} lines for .param {name}, not 1")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"kit model file {path} gives {name} as {found[0]!r}, which is no number") from None
    if not value > 0:
        raise CheckError(f"kit model file {path} gives {name} as {value}, which is not positive")
    return value


def pair_offset_sigma_mv(threshold_v_um, w_um, l_um):
    """Input offset sigma of a pair whose sides each have total area w x l."""
    if not (w_um > 0 and l_um > 0):
        raise CheckError(f"device size {w_um} x {l_um} um is not positive")
    return math.sqrt(2) * threshold_v_um / math.sqrt(w_um * l_um) * 1000


def read_size(path):
    try:
        with open(path, "rb") as handle:
            demo = tomllib.load(handle)
        return float(demo["w"]), float(demo["l"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"demo parameters {path} give no w and l: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.pair", description="pair offset sigma against the Pelgrom estimate")
    parser.add_argument("report", help="signoff report.json")
    parser.add_argument("demo", help="demo parameters of the pair, with w and l in um")
    parser.add_argument("--models", required=True, help="the kit's sg13g2_moslv_mismatch.lib")
    arguments = parser.parse_args(argv)
    try:
        threshold = read_parameter(arguments.models, THRESHOLD_PARAMETER)
        w_um, l_um = read_size(arguments.demo)
        estimate = pair_offset_sigma_mv(threshold, w_um, l_um)
        measured = read_report_figure(arguments.report, REPORT_FIGURE)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    ratio = measured / estimate
    print(f"pelgrom_sigma_mv  = {estimate:.3f}")
    print(f"signoff_sigma_mv  = {measured:.3f}")
    print(f"ratio             = {ratio:.3f}")
    if not judge(measured, estimate):
        print(f"FAIL the sign-off sigma lies outside a factor of {BAND:g} of the estimate")
        return 1
    print(f"PASS the sign-off sigma lies within a factor of {BAND:g} of the estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
