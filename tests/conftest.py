# --------------------------------------------------------------------------
# conftest.py
# Shared fixtures for the Sunweave unit tests
# --------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from sunweave.kit import KLAYOUT_FOLDER, Kit

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


def klayout(script, variables, klayout_path=True, cwd=ROOT):
    """Runs a layout script under klayout -zz -r; returns the finished process."""
    # The kit's PCell library writes and deletes one fixed file in the
    # temporary folder, so every run gets a folder of its own.
    scratch = tempfile.mkdtemp(prefix="klayout-")
    environment = dict(os.environ, KLAYOUT_PYTHONPATH=str(ROOT), TMPDIR=scratch)
    if klayout_path:
        environment["KLAYOUT_PATH"] = str(Kit().root / KLAYOUT_FOLDER)
    else:
        environment.pop("KLAYOUT_PATH", None)
    command = ["klayout", "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    try:
        return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=300)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def klayout_batch(cases):
    """Runs layout scripts in one klayout process; returns each case's run as klayout() would."""
    # Each case runs in fresh globals, and its status and output come back
    # as a record of its own. A case that must show the real process exit
    # still goes through klayout().
    folder = Path(tempfile.mkdtemp(prefix="klayout-batch-"))
    try:
        listed = [{"script": str(script), "variables": {key: str(value) for key, value in variables.items()},
                   "record": str(folder / f"{index}.json")}
                  for index, (script, variables) in enumerate(cases.values())]
        job = folder / "job.json"
        job.write_text(json.dumps(listed))
        run = klayout(ROOT / "tests" / "layout_batch.py", {"job": job})
        assert run.returncode == 0 and run.stdout == "" and run.stderr == "", \
            f"layout batch failed with status {run.returncode}: {run.stdout}{run.stderr}"
        runs = {}
        for key, entry in zip(cases, listed):
            record = json.loads(Path(entry["record"]).read_text())
            runs[key] = subprocess.CompletedProcess(entry["script"], record["returncode"], record["stdout"],
                                                    record["stderr"])
        return runs
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def klayout_group(folder, cases):
    """Draws each case's demo in one klayout run, into a folder of its own; returns run and output by case."""
    # The kit's PCell library keeps one layout for the whole process, so a
    # run that draws two cells writes the second one's device cells with
    # their layers in another order. A group that draws holds one cell.
    outputs = {}
    for index, (key, (script, demo, name)) in enumerate(cases.items()):
        (folder / str(index)).mkdir()
        outputs[key] = folder / str(index) / name
    runs = klayout_batch({key: (script, {"demo": demo, "output": outputs[key]})
                          for key, (script, demo, _) in cases.items()})
    return {key: (runs[key], outputs[key]) for key in cases}


def read_drawn(run, output):
    """The layout and top cell that a run drew; the run must have passed."""
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout, layout.top_cell()


def type_netlist(script, demo, output):
    """Runs a netlist script on one demo file; returns the finished process."""
    return subprocess.run([sys.executable, str(script), str(demo), str(output)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=120)


def port_cuts(layout, top, port, metal, via):
    """Mean x in um and count of the via cuts under the pin of one port."""
    texts = [shape.text for shape in top.shapes(layout.layer(metal, 25)).each() if shape.text.string == port]
    assert len(texts) == 1, f"port {port} has {len(texts)} labels"
    point = texts[0].trans.disp
    pins = [shape.box for shape in top.shapes(layout.layer(metal, 2)).each() if shape.box.contains(point)]
    assert len(pins) == 1
    cuts = db.Region(top.begin_shapes_rec(layout.layer(via, 0))) & db.Region(pins[0])
    centres = [polygon.bbox().center().x for polygon in cuts.each()]
    assert centres
    return sum(centres) / len(centres) * layout.dbu, len(centres)


def failed_cleanly(run, message, folder):
    """The run failed with one line holding message and left nothing in folder."""
    assert run.returncode != 0
    assert message in run.stderr and len(run.stderr.strip().splitlines()) == 1, run.stderr
    assert list(folder.iterdir()) == []


def run_folder(tmp_path, file_name, text):
    """A run folder that holds one bench output file, as text or as bytes."""
    folder = tmp_path / "run"
    folder.mkdir()
    if isinstance(text, bytes):
        (folder / file_name).write_bytes(text)
    else:
        (folder / file_name).write_text(text)
    return folder


def wrdata_text(rows, frequencies, digits=10):
    """The lines that ngspice's wrdata writes for complex vectors, one row of values a frequency."""
    lines = []
    for frequency, row in zip(frequencies, rows):
        words = []
        for value in row:
            words += [frequency, value.real, value.imag]
        lines.append("".join(f"{word: .{digits}e} " for word in words))
    return "\n".join(lines) + "\n"


def post(module, *arguments, folder=None):
    """Runs a post script from the project's root, with SIGNOFF_DIR set only where folder is given."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def printed(run, names, form=None):
    """The figures of a post script run that passed, in the order it printed them."""
    assert run.returncode == 0 and run.stderr == "", run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        if form is not None:
            assert re.fullmatch(form, line), line
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert list(figures) == list(names)
    return figures


def refused(run, message, folder=None, kept=()):
    """The run failed with one error line naming message, printed no figure and left no file but kept."""
    assert run.returncode == 1, run.stdout
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:") and message in lines[0], run.stderr
    if folder is not None:
        assert {path.name for path in folder.iterdir()} <= set(kept)
