# --------------------------------------------------------------------------
# conftest.py
# Shared fixtures for the Sunweave unit tests
# --------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from sunweave.kit import KLAYOUT_FOLDER, Kit

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


def klayout(script, variables, klayout_path=True, cwd=ROOT):
    """Runs a layout script under klayout -zz -r; returns the finished process."""
    environment = dict(os.environ, KLAYOUT_PYTHONPATH=str(ROOT))
    if klayout_path:
        environment["KLAYOUT_PATH"] = str(Kit().root / KLAYOUT_FOLDER)
    else:
        environment.pop("KLAYOUT_PATH", None)
    command = ["klayout", "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=300)
