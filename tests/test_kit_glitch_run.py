"""Tests of scripts/kit_glitch_run.tcl, the command of bench kit_glitch (the kit's RC clamp on the glitch).

The runner writes the deck with the corner's header and the glitch's height, runs ngspice and
prints the deck's four figures; the deck stops a run after a count of time points, and a run that
ends before the glitch's window (t_end under 50.2 us) is not finished and must fail, whatever
figures it printed. Here a stand-in `ngspice` on PATH prints a log chosen by the test: a finished
run gives its four figures (in the order that the runner reads them, not the log's); a stopped one,
a log with no t_end, a missing figure and an ngspice error fail; a height that is not a number
fails before any run.
"""
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TCLSH = shutil.which("tclsh")

FINISHED = """npts = 5.081000e+03
t_end = 5.020000e-05
rail_min_v = 1.318763e+00
id_peak_ma = 2.887000e-01
ton_ns = 0.000000e+00
id_after_ua = 1.463000e-06
"""
STOPPED = FINISHED.replace("npts = 5.081000e+03", "npts = 1.000000e+04").replace(
    "t_end = 5.020000e-05", "t_end = 1.640000e-06")


def run(tmp_path, log, glitch_v=None, rc=0):
    tree = tmp_path / "tree"
    (tree / "scripts").mkdir(parents=True)
    (tree / "benches").mkdir()
    shutil.copy(ROOT / "scripts" / "kit_glitch_run.tcl", tree / "scripts")
    shutil.copy(ROOT / "benches" / "kit_glitch.sp", tree / "benches")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    (tmp_path / "log.txt").write_text(log)
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\nexit {rc}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    env = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}",
           "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(run_dir)}
    if glitch_v is not None:
        env["SIGNOFF_GLITCH_V"] = glitch_v
    assert TCLSH, "tclsh not found"
    r = subprocess.run([TCLSH, "scripts/kit_glitch_run.tcl"], cwd=tree, env=env, capture_output=True,
                       text=True, timeout=60)
    return r, run_dir


def test_a_finished_run_prints_its_four_figures(tmp_path):
    r, run_dir = run(tmp_path, FINISHED, glitch_v="1.5")
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["rail_min_v = 1.318763e+00", "id_peak_ma = 2.887000e-01",
                                     "ton_ns = 0.000000e+00", "id_after_ua = 1.463000e-06"]
    deck = (run_dir / "kit_glitch.sp").read_text()
    assert ".param glitch_v = 1.5\n" in deck and f".include {tmp_path / 'header.spice'}\n" in deck
    assert "\nstop after 10000\n" in deck


def test_a_run_stopped_by_the_count_is_not_finished(tmp_path):
    r, _ = run(tmp_path, STOPPED)
    assert r.returncode == 1 and r.stdout == ""
    assert "not finished: stopped at 1.64e-06 s after 10000 time points" in r.stderr


@pytest.mark.parametrize("log", [FINISHED.replace("t_end = 5.020000e-05\n", ""),
                                 FINISHED.replace("ton_ns = 0.000000e+00\n", ""),
                                 FINISHED + "Error: measure id_after find(AT) : out of interval\n",
                                 "garbled\n"])
def test_a_log_without_its_figures_fails(tmp_path, log):
    r, _ = run(tmp_path, log)
    assert r.returncode == 1 and r.stderr.startswith("kit_glitch_run.tcl: ")


def test_ngspice_exit_code_fails(tmp_path):
    r, _ = run(tmp_path, FINISHED, rc=1)
    assert r.returncode == 1 and "ngspice failed" in r.stderr


def test_a_height_that_is_not_a_number_fails(tmp_path):
    r, run_dir = run(tmp_path, FINISHED, glitch_v="tall")
    assert r.returncode == 1 and "is not a number" in r.stderr
    assert not (run_dir / "kit_glitch.sp").exists()
