# --------------------------------------------------------------------------
# layout_batch.py
# Many layout script runs in one klayout process
# --------------------------------------------------------------------------

import ctypes
import json
import os
import sys
import tempfile
import traceback


class Capture:
    """Sends one file descriptor and its Python stream to a scratch file."""

    def __init__(self, descriptor, name):
        self.descriptor = descriptor
        self.name       = name
        self.text       = ""

    def __enter__(self):
        flush()
        self.file   = tempfile.TemporaryFile(mode="w+")
        self.saved  = os.dup(self.descriptor)
        self.stream = getattr(sys, self.name)
        os.dup2(self.file.fileno(), self.descriptor)
        setattr(sys, self.name, open(self.descriptor, "w", closefd=False, buffering=1))
        return self

    def __exit__(self, *exception):
        flush()
        setattr(sys, self.name, self.stream)
        os.dup2(self.saved, self.descriptor)
        os.close(self.saved)
        self.file.seek(0)
        self.text = self.file.read()
        self.file.close()


def flush():
    # klayout's own messages go through C stdio, so its buffers are flushed
    # along with Python's before a descriptor is switched.
    sys.stdout.flush()
    sys.stderr.flush()
    ctypes.CDLL(None).fflush(None)


def run_case(script, variables):
    """Runs one layout script as klayout -r runs it; returns status, stdout and stderr."""
    namespace = {"__name__": "__main__", "__file__": script, **variables}
    with open(script) as handle:
        code = compile(handle.read(), script, "exec")
    with Capture(1, "stdout") as stdout, Capture(2, "stderr") as stderr:
        try:
            exec(code, namespace)
            status = 0
        except SystemExit as error:
            # klayout exits 0 on a SystemExit that carries no number, so
            # the batch does the same.
            status = error.code if isinstance(error.code, int) else 0
        except Exception:
            traceback.print_exc()
            status = 1
    return status, stdout.text, stderr.text


# --------------------------------------------------------------------------
# Cases of the job file
# --------------------------------------------------------------------------

with open(job) as handle:
    listed = json.load(handle)

for case in listed:
    status, out, error = run_case(case["script"], case["variables"])
    with open(case["record"], "w") as handle:
        json.dump({"returncode": status, "stdout": out, "stderr": error}, handle)
