# --------------------------------------------------------------------------
# test_balun_schematic.py
# The committed balun schematic against its generator
# --------------------------------------------------------------------------

import subprocess
import sys

from conftest import ROOT


def test_committed_schematic_is_what_the_generator_writes():
    written = subprocess.run([sys.executable, str(ROOT / "balun" / "schematic.py")], capture_output=True, text=True,
                             check=True).stdout
    assert written == (ROOT / "balun" / "balun.sch").read_text()


def test_outputs_collect_the_devices_of_the_polarity_fix():
    lines = [line.split() for line in (ROOT / "balun" / "balun.spice").read_text().splitlines()
             if line.startswith("XM")]
    drains = {fields[0]: fields[1] for fields in lines}
    assert {name for name, drain in drains.items() if drain == "DP"} == {"XM9", "XM6A", "XM6B", "XM6C", "XM6D"}
    assert {name for name, drain in drains.items() if drain == "DN"} == {"XM7", "XM8A", "XM8B", "XM8C", "XM8D"}
