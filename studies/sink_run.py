# --------------------------------------------------------------------------
# sink_run.py
# Runs the nmos sink bench over corners and mismatch
# --------------------------------------------------------------------------

# signoff refuses a bench that instantiates none of its cells, so this
# script runs the sink deck with plain ngspice in the way signoff runs the
# other benches, one thread and one fixed seed for each sample.

import argparse
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from sunweave.checks import mismatch
from sunweave.checks.figures import CheckError, read_log_figures
from sunweave.kit import KitError, pdk_root

MODELS  = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI    = "ihp-sg13g2/libs.tech/ngspice/osdi"
OWN_LIB = ".lib cornerMOSlv.lib mos_tt"
FIGURES = ("sink_deviation_pct", "sink_margin_v", "sink_capacitance_ff", "unit_gm_id")
RATIO   = 8
SAMPLES = 30


def read_corners(path):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"corner table {path} cannot be read: {error}") from None
    if not corners:
        raise CheckError(f"corner table {path} holds no [[corner]]")
    return corners


def deck_body(path):
    """The bench deck without its own model library."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"bench deck {path} cannot be read: {error.strerror}") from None
    if lines.count(OWN_LIB) != 1 or lines[-1] != ".end":
        raise CheckError(f"bench deck {path} holds '{OWN_LIB}' {lines.count(OWN_LIB)} times or does not end in .end")
    return [line for line in lines if line != OWN_LIB]


def unit_size(body):
    """(w, l) in um of the diode unit XMREF of the deck."""
    found = [re.search(r"\bw=([\d.]+)u\s+l=([\d.]+)u", line) for line in body if line.upper().startswith("XMREF ")]
    if len(found) != 1 or not found[0]:
        raise CheckError("bench deck holds no single XMREF line with w=...u l=...u")
    return float(found[0].group(1)), float(found[0].group(2))


def run(body, folder, root, corner, library, seed=None):
    """One ngspice run of the deck at one corner, its figures from the log."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((root / OSDI).glob("*.osdi"))
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))

    # The corner's parameters follow the deck's own, and the last .param wins.
    header = [body[0], f".lib {root / MODELS}/cornerMOSlv.lib {library}", f".temp {corner['temp']}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    parameters = [f".param vdd={corner['vdd']}"]
    parameters += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    (folder / "run.sp").write_text("\n".join(header + body[1:-1] + parameters + [".end"]) + "\n")

    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CheckError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return read_log_figures(folder / "run.log", FIGURES)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="nmos sink bench over corners and mismatch")
    parser.add_argument("deck", help="build/benches/sink.spice")
    parser.add_argument("corners", help="signoff/primitives.limits.toml")
    parser.add_argument("folder", help="folder for the runs")
    options = parser.parse_args(arguments)
    try:
        root = pdk_root()
        body = deck_body(options.deck)
        corners = read_corners(options.corners)
        folder = Path(options.folder)

        # corners
        results = {}
        for corner in corners:
            figures = run(body, folder / corner["name"], root, corner, f"mos_{corner['process']}")
            results[corner["name"]] = figures
            values = ", ".join(f"{name}={figures[name]:.5g}" for name in FIGURES)
            print(f"sink {corner['name']}: {values}")

        # mismatch at the typical corner
        typical = next((corner for corner in corners if corner["name"] == "tt"), None)
        if typical is None:
            raise CheckError(f"corner table {options.corners} has no corner tt")
        samples = [run(body, folder / f"tt_sample_{seed}", root, typical, "mos_tt_mismatch", seed)
                   for seed in range(1, SAMPLES + 1)]
        for name in FIGURES:
            numbers = [sample[name] for sample in samples]
            print(f"sink tt mismatch: {name} {min(numbers):.5g}..{max(numbers):.5g}, "
                  f"mean {statistics.fmean(numbers):.4g}, sigma {statistics.stdev(numbers):.3g} "
                  f"of {SAMPLES} samples")

        # hand estimate from the kit's lv nmos mismatch
        w_um, l_um = unit_size(body)
        gm_id = results["tt"]["unit_gm_id"]
        unit = mismatch.unit_sigma_pct(mismatch.read_mos_mismatch(root / MODELS), w_um, l_um, gm_id)
        print(f"sink estimate: sigma {mismatch.mirror_sigma_pct(unit, 1, RATIO):.3g} % for 1:{RATIO} units of "
              f"{w_um:g}/{l_um:g} um at gm/Id {gm_id:.4g} 1/V")
    except (CheckError, KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
