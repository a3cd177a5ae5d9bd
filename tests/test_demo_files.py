# --------------------------------------------------------------------------
# test_demo_files.py
# Demo parameter files of every primitive
# --------------------------------------------------------------------------

import pytest

from conftest import ROOT, failed_cleanly, klayout, klayout_group, type_netlist

CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"

# Each primitive's cases: a refused value, a truncated file, an unknown key,
# a missing key and a key given twice. Every primitive also gets a file that
# is not there.
BAD_FILES = {
    "diff_pair": [
        ("pair_garbled.toml",        "w must be a length"),
        ("pair_truncated.toml",      "cannot be read"),
        ("pair_unknown_key.toml",    "hold unknown keys: bogus"),
        ("pair_no_l.toml",           "give no l"),
        ("pair_no_ring_gap.toml",    "give no ring_gap"),
        ("pair_twice.toml",          "cannot be read: Cannot overwrite a value (at line 9"),
    ],
    "cascode_mirror": [
        ("mirror_garbled.toml",      "w must be a length"),
        ("mirror_truncated.toml",    "cannot be read"),
        ("mirror_unknown_key.toml",  "give no ring_gap and hold unknown keys: ring_gapp"),
        ("mirror_no_ratio.toml",     "give no ratio"),
        ("mirror_twice.toml",        "cannot be read: Cannot overwrite a value (at line 17"),
    ],
    "emitter_array": [
        ("emitters_garbled.toml",     "resistor_l must be a length"),
        ("emitters_truncated.toml",   "cannot be read"),
        ("emitters_unknown_key.toml", "hold unknown keys: dumies"),
        ("emitters_no_ratio.toml",    "give no ratio"),
        ("emitters_twice.toml",       "cannot be read: Cannot overwrite a value (at line 17"),
    ],
    "resistor_string": [
        ("string_garbled.toml",      "segment_w must be a length"),
        ("string_truncated.toml",    "cannot be read"),
        ("string_unknown_key.toml",  "hold unknown keys: tapz"),
        ("string_no_taps.toml",      "give no taps"),
        ("string_twice.toml",        "cannot be read: Cannot overwrite a value (at line 11"),
    ],
    "cap_bank": [
        ("bank_garbled.toml",        "unit_w must be a length"),
        ("bank_truncated.toml",      "cannot be read"),
        ("bank_two_odd.toml",        "cannot share one centroid"),
        ("bank_unknown_key.toml",    "hold unknown keys: dummys"),
        ("bank_no_groups.toml",      "give no groups"),
        ("bank_twice.toml",          "cannot be read: Cannot overwrite a value (at line 9"),
    ],
    "device_group": [
        ("group_garbled.toml",       "device M7: w must be a length"),
        ("group_truncated.toml",     "cannot be read"),
        ("group_unknown_key.toml",   "give no ring_gap and hold unknown keys: ring_gapp"),
        ("group_no_device.toml",     "give no device"),
        ("group_twice.toml",         "cannot be read: Cannot overwrite a value (at line 15"),
    ],
    "guard_ring": [
        ("ring_garbled.toml",        "opening_w must be a length"),
        ("ring_truncated.toml",      "cannot be read"),
        ("ring_unknown_key.toml",    "hold unknown keys: ring_widht"),
        ("ring_no_opening_h.toml",   "give no opening_h"),
        ("ring_nwell_no_gap.toml",   "an nwell ring needs ring_gap"),
        ("ring_substrate_gap.toml",  "so it takes no ring_gap"),
        ("ring_gap_under_rule.toml", "ring_gap 0.235 um is under the 0.24 um"),
        ("ring_twice.toml",          "cannot be read: Cannot overwrite a value (at line 10"),
    ],
}

BAD_CASES = [(cell, case, message) for cell, cases in BAD_FILES.items() for case, message in cases]
BAD_CASES += [(cell, "missing.toml", "are missing") for cell in BAD_FILES]
COMMITTED = [(path.parent.name, path) for path in sorted(CELLS.glob("*/*.toml"))]

# The first case of each primitive runs as a klayout process of its own, so
# that the real exit status and stderr are checked. The others share one
# klayout run, which draws nothing.
OWN_PROCESS = {(cell, cases[0][0]) for cell, cases in BAD_FILES.items()}


# --------------------------------------------------------------------------
# Refused files
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bad_file_runs(tmp_path_factory):
    cases = {(cell, case): (CELLS / cell / "layout.py", CASES / case, f"{cell}.gds")
             for cell, case, _ in BAD_CASES if (cell, case) not in OWN_PROCESS}
    group = klayout_group(tmp_path_factory.mktemp("bad_files"), cases)
    return {key: (run, output.parent) for key, (run, output) in group.items()}


@pytest.mark.parametrize("cell, case, message", BAD_CASES)
def test_bad_file_draws_no_layout(tmp_path, bad_file_runs, cell, case, message):
    if (cell, case) in OWN_PROCESS:
        run = klayout(CELLS / cell / "layout.py", {"demo": CASES / case, "output": tmp_path / f"{cell}.gds"})
        folder = tmp_path
    else:
        run, folder = bad_file_runs[cell, case]
    failed_cleanly(run, message, folder)
    assert case in run.stderr


@pytest.mark.parametrize("cell, case, message", BAD_CASES)
def test_bad_file_types_no_netlist(tmp_path, cell, case, message):
    run = type_netlist(CELLS / cell / "netlist.py", CASES / case, tmp_path / f"{cell}.spice")
    failed_cleanly(run, message, tmp_path)
    assert case in run.stderr


def test_every_primitive_has_its_cases():
    assert sorted(BAD_FILES) == sorted(path.parent.name for path in CELLS.glob("*/layout.py"))
    assert all((CASES / case).is_file() for cases in BAD_FILES.values() for case, _ in cases)


# --------------------------------------------------------------------------
# Committed files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cell, demo", COMMITTED, ids=[f"{cell}/{path.name}" for cell, path in COMMITTED])
def test_committed_file_types_its_netlist(tmp_path, cell, demo):
    run = type_netlist(CELLS / cell / "netlist.py", demo, tmp_path / f"{demo.stem}.spice")
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert ".subckt" in (tmp_path / f"{demo.stem}.spice").read_text()
