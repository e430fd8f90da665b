"""The tests' runner of a project Tcl file's procs, as the scripts run them (tclsh, the file sourced)."""
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

TCLSH = shutil.which("tclsh")


def tcl(procs, body):
    """Source procs, run body; returns (exit code, stdout, stderr). No tclsh fails the test."""
    if TCLSH is None:
        pytest.fail("no tclsh on PATH")
    # A script file, not stdin: tclsh reading stdin goes on after an error and exits 0.
    with tempfile.TemporaryDirectory() as tmp:
        script = Path(tmp) / "case.tcl"
        script.write_text("source {%s}\n%s\n" % (procs, body))
        p = subprocess.run([TCLSH, str(script)], capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr
