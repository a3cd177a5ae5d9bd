# --------------------------------------------------------------------------
# mirror.py
# Mirror ratio error against the output conductance estimate
# --------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from sunweave.checks.band import BAND, judge
from sunweave.checks.figures import CheckError, read_log_figures

FIGURES = ("ratio_error_pct", "vds_difference_v", "out_conductance_us", "out_current_ua")


def read_figures(path):
    """The four figures of one mirror bench log, as floats."""
    path = Path(path)
    if path.is_dir():
        path = path / "run.log"
    figures = read_log_figures(path, FIGURES)
    for name in ("ratio_error_pct", "out_conductance_us", "out_current_ua"):
        if figures[name] < 0:
            raise CheckError(f"bench log {path} gives {name} as {figures[name]!r}, which is negative")
    if figures["out_current_ua"] == 0:
        raise CheckError(f"bench log {path} gives no output current")
    return figures


def estimate_pct(figures):
    """Ratio error that the output conductance and the drain voltage difference predict."""
    return figures["out_conductance_us"] * abs(figures["vds_difference_v"]) / figures["out_current_ua"] * 100


def check(path):
    """Prints the comparison for one log; returns True when it lies within the band."""
    figures = read_figures(path)
    estimate = estimate_pct(figures)
    if not estimate > 0:
        raise CheckError(f"bench log {path} gives no drain voltage difference or conductance to estimate from")
    measured = figures["ratio_error_pct"]
    within = judge(measured, estimate)
    print(f"{path}")
    print(f"  ratio_error_pct    = {measured:.6g}")
    print(f"  estimate_pct       = {estimate:.6g}")
    print(f"  ratio              = {measured / estimate:.4f}")
    print(f"  {'PASS' if within else 'FAIL'} the ratio error lies {'within' if within else 'outside'} "
          f"a factor of {BAND:g} of g_out x dV / Iout")
    return within


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunweave.checks.mirror",
                                     description="mirror ratio error against g_out x dV / Iout")
    parser.add_argument("logs", nargs="+", help="run.log of the mirror bench, or the folder that holds it")
    arguments = parser.parse_args(argv)
    try:
        results = [check(path) for path in arguments.logs]
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
