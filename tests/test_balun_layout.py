# --------------------------------------------------------------------------
# test_balun_layout.py
# Refused inputs of the balun layout script
# --------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, ROOT, klayout_batch

SCRIPT = ROOT / "balun" / "layout.py"

REFUSED = {
    "missing":    (CASES / "missing.toml",             "demo parameters .*missing.toml are missing"),
    "no_gap":     (CASES / "balun_layout_no_gap.toml", "layout table has no gap"),
    "no_cin":     (CASES / "balun_layout_no_cin.toml", "balun_no_cin.spice holds no XCIN, which the layout draws"),
    "extra":      (CASES / "balun_layout_extra.toml",
                   "balun_extra.spice holds XCSPARE, which no cell of the layout draws"),
    "garbled_ng": (CASES / "balun_layout_bad_ng.toml", "device XM7 gives ng as 'eight', not a count of fingers"),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("balun")
    cases = {key: (SCRIPT, {"demo": table, "output": folder / key / "balun.gds"}) for key, (table, _) in REFUSED.items()}
    return folder, klayout_batch(cases)


@pytest.mark.parametrize("key", list(REFUSED))
def test_bad_input_is_refused_in_one_line_and_writes_nothing(runs, key):
    folder, done = runs
    run = done[key]
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), run.stderr
    assert re.search(REFUSED[key][1], lines[0]), lines[0]
    assert not (folder / key / "balun.gds").exists() and not (folder / key / "balun.gds.partial").exists()
