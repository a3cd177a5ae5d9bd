# --------------------------------------------------------------------------
# test_psrr_path.py
# Hand estimate of the balun's supply ripple path
# --------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys

import pytest

from sunweave.checks import psrr_path
from sunweave.checks.figures import CheckError
from sunweave.kit import Kit

from conftest import CASES, ROOT

# psrr_tt holds the psrr bench's two files from `signoff sim signoff/balun.toml
# psrr --schematic --corner tt --samples 0` on the balun with the M2 gate filter.
CASE    = CASES / "psrr_tt"
NETLIST = ROOT / "balun" / "balun.spice"
PAIR    = ROOT / "cells" / "diff_pair" / "balun_pair.spice"


@pytest.fixture(scope="module")
def kit_folder():
    return Kit().root


def factor(folder, kit_folder):
    lines, _ = psrr_path.check(folder, NETLIST, PAIR, kit_folder)
    return float(re.search(r"factor apart\s+([\d.]+)", "\n".join(lines)).group(1))


def scaled_case(tmp_path, scale):
    """The committed case with the M3 unit gm scaled, which scales the estimated ripple alike."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    operating = folder / "psrr_op.txt"
    text = operating.read_text()
    value = float(re.search(r"pair_unit_gm = (\S+)", text).group(1))
    operating.write_text(re.sub(r"pair_unit_gm = \S+", f"pair_unit_gm = {value * scale:.10e}", text))
    return folder


def estimated_over_simulated(kit_folder):
    """Estimated ripple over simulated ripple of the committed case."""
    lines, _ = psrr_path.check(CASE, NETLIST, PAIR, kit_folder)
    text = "\n".join(lines)
    estimate = float(re.search(r"estimate, M2 sink path\s+(\S+) dB", text).group(1))
    simulated = float(re.search(r"simulated psrr_db\s+(\S+) dB", text).group(1))
    return 10 ** ((simulated - estimate) / 20)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sunweave.checks.psrr_path", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def test_committed_case_is_within_the_factor(kit_folder):
    done = run(CASE, NETLIST, PAIR, "--kit", kit_folder)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines()[-1] == "PASS"
    assert 1 <= factor(CASE, kit_folder) < psrr_path.FACTOR_LIMIT


@pytest.mark.parametrize("limit_factor, passed", [(2.02, False), (1.98, True), (1 / 2.02, False), (1 / 1.98, True)])
def test_estimate_just_past_or_inside_the_factor(tmp_path, kit_folder, limit_factor, passed):
    folder = scaled_case(tmp_path, limit_factor / estimated_over_simulated(kit_folder))
    lines, verdict = psrr_path.check(folder, NETLIST, PAIR, kit_folder)
    assert verdict is passed
    assert lines[-1] == ("PASS" if passed else "FAIL")
    done = run(folder, NETLIST, PAIR, "--kit", kit_folder)
    assert done.returncode == (0 if passed else 1)


def test_passives_match_their_drawn_values(kit_folder):
    values = psrr_path.passives(NETLIST, kit_folder)
    assert values["XRL1"] == pytest.approx(322, rel=0.02)
    assert values["XCC1"] == pytest.approx(4e-12, rel=0.02)
    assert values["XCOP"] == pytest.approx(10e-12, rel=0.02)
    assert values["sources"] == 4


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

def netlist_with(tmp_path, old, new):
    path = tmp_path / "balun.spice"
    text = NETLIST.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_missing_instance_is_refused(tmp_path, kit_folder):
    netlist = netlist_with(tmp_path, "XRLP VDD DP", "* XRLP VDD DP")
    with pytest.raises(CheckError, match="holds no instance XRLP"):
        psrr_path.passives(netlist, kit_folder)


def test_garbled_size_is_refused(tmp_path, kit_folder):
    netlist = netlist_with(tmp_path, "XRL1 VDD N1 VSS rppd w=4u", "XRL1 VDD N1 VSS rppd w=4x")
    with pytest.raises(CheckError, match="XRL1 w as '4x', which is no size in um"):
        psrr_path.passives(netlist, kit_folder)


def test_missing_kit_is_refused(tmp_path):
    done = run(CASE, NETLIST, PAIR, "--kit", tmp_path / "nokit")
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("error:") and len(done.stderr.strip().splitlines()) == 1, done.stderr


def test_missing_gm_is_refused(tmp_path, kit_folder):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    operating = folder / "psrr_op.txt"
    operating.write_text(re.sub(r"source_unit_gm = \S+\n", "", operating.read_text()))
    done = run(folder, NETLIST, PAIR, "--kit", kit_folder)
    assert done.returncode == 1 and "has no figure source_unit_gm" in done.stderr, done.stderr


def test_missing_folder_is_refused(tmp_path, kit_folder):
    done = run(tmp_path / "absent", NETLIST, PAIR, "--kit", kit_folder)
    assert done.returncode == 1 and "is missing or is no folder" in done.stderr, done.stderr
