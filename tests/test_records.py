"""Tests of scripts/records.tcl, `make records-model`, with transistor records that hold failed points.

The script, scripts/record_tables.tcl, scripts/plot_records.py and the two model decks are copied
into a temporary tree and run there with a stand-in `signoff` (the model bench's line at every
corner) and a stand-in `ngspice` on PATH. The stand-in model gives peak_v = 1.2 + 0.45 kV and
id_peak_ua = 11 / ramp_us; the transistor records in tests/cases/ are made up 2 % under the peak
(so the model reads +2.0 %) and at 10 / ramp_us (the model reads 1.10 of them). A transistor cell
written "failed" (as hbm_kv.tcl and por_sweep.tcl write a run with no figures) is named in the
tables, the CSVs and the plots' footnote, the other points are still compared, and the target
ends non-zero naming the point; clean records pass. A cell that is neither a number nor "failed",
and a missing record, fail before any run.
"""
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TCLSH = shutil.which("tclsh")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

FAKE_NGSPICE = r'''#!/usr/bin/env python3
import re, sys
text = open(sys.argv[-1]).read()
kv = re.search(r"^\.param hbm_kv = (\S+)$", text, re.M)
ramp = re.search(r"^\.param ramp_us = (\S+)$", text, re.M)
if kv:
    kv = float(kv.group(1))
    print("peak_v = %.6g" % (1.2 + 0.45 * kv))
    print("clamp_a = %.6g" % (0.65 * kv))
    print("on_ns = 1500")
elif ramp:
    r = float(ramp.group(1))
    print("id_peak_ua = %.6g" % (11.0 / r))
    print("iclamp_peak_ua = %.6g" % (16.0 / r))
    print("g_peak_v = 0.05")
    print("trig_peak_v = 0.002")
else:
    sys.exit("fake ngspice: no sweep parameter")
'''


def tree(tmp_path, hbm_case, por_case):
    root = tmp_path / "tree"
    (root / "scripts").mkdir(parents=True)
    for name in ("records.tcl", "record_tables.tcl", "plot_records.py"):
        shutil.copy(ROOT / "scripts" / name, root / "scripts" / name)
    (root / "benches").mkdir()
    for name in ("model_zap.sp", "model_por.sp"):
        shutil.copy(ROOT / "benches" / name, root / "benches" / name)
    (root / "doc" / "records").mkdir(parents=True)
    (root / "doc" / "plots").mkdir()
    if hbm_case:
        shutil.copy(CASES / hbm_case, root / "doc" / "records" / "hbm_transistors.csv")
    if por_case:
        shutil.copy(CASES / por_case, root / "doc" / "records" / "por_transistors.csv")
    (root / "build" / "model").mkdir(parents=True)
    (root / "build" / "model" / "lois_clamp.osdi").write_text("stand-in\n")
    for c in CORNERS:
        d = root / "build" / "signoff" / "lois.sim.model" / "spec" / "model" / c / "model_hbm"
        d.mkdir(parents=True)
        (d / "lois_clamp_params.inc").write_text("* stand-in\n")
    bindir = tmp_path / "bin"
    bindir.mkdir()
    signoff = bindir / "signoff"
    lines = "".join("model %s: peak_v=2.05, hbm_err_pct=0.%d7, spike_err_pct=1.6\n" % (c, i)
                    for i, c in enumerate(CORNERS))
    signoff.write_text('#!/bin/sh\necho "$@" > "%s"\ncat <<EOF\n%sEOF\n' % (tmp_path / "signoff_args.txt", lines))
    ngspice = bindir / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    for f in (signoff, ngspice):
        f.chmod(f.stat().st_mode | stat.S_IEXEC)
    return root, bindir


def run(root, bindir):
    if TCLSH is None:
        pytest.fail("no tclsh on PATH")
    env = dict(os.environ, PATH="%s:%s" % (bindir, os.environ["PATH"]))
    return subprocess.run([TCLSH, str(root / "scripts" / "records.tcl")], capture_output=True, text=True,
                          env=env, timeout=300)


def test_clean_records_pass(tmp_path):
    root, bindir = tree(tmp_path, "records_hbm_clean.csv", "records_por_clean.csv")
    r = run(root, bindir)
    assert r.returncode == 0, r.stdout + r.stderr
    md = (root / "doc" / "records.md").read_text()
    # known answers: +2.0 % (a swapped sign reads -2.0 %, a factor of 2 far more) and 1.10
    assert "| tt | 2.0 | 2.100 V | 2.059 V | +2.0 % | 1500 ns |" in md
    assert "| ss_hot | 1 | 11 uA | 10 uA | 1.10 | matches |" in md
    assert "None: every run gave its figures" in md
    assert "tt,2.0,2.1000,1.3000,1500.0,2.05882" in (root / "doc" / "records" / "model_hbm.csv").read_text()
    assert (root / "doc" / "plots" / "hbm_kv.png").stat().st_size > 1000


def test_failed_zap_point_named_and_fails(tmp_path):
    root, bindir = tree(tmp_path, "records_hbm_failed.csv", "records_por_clean.csv")
    r = run(root, bindir)
    assert r.returncode != 0
    named = "transistor zap at tt, 2 kV: the transistor run failed"
    assert named in r.stderr
    md = (root / "doc" / "records.md").read_text()
    assert "| tt | 2.0 | 2.100 V | **run failed** | not compared: the transistor run failed | 1500 ns |" in md
    assert "- " + named in md
    # the other points are still compared, the same corner's too
    assert "| tt | 3.0 | 2.550 V | 2.500 V | +2.0 % | 1500 ns |" in md
    assert "| ss_hot | 2.0 | 2.100 V | 2.059 V | +2.0 % | 1500 ns |" in md
    assert "tt,2.0,2.1000,1.3000,1500.0,failed" in (root / "doc" / "records" / "model_hbm.csv").read_text()
    # the plots are drawn without the point
    assert "plots of the records were not drawn" not in r.stderr
    assert (root / "doc" / "plots" / "hbm_kv.png").stat().st_size > 1000
    # one failure only: the power-on sweep matched at every corner
    assert "power-on at" not in r.stderr


def test_failed_match_point_named_and_fails(tmp_path):
    root, bindir = tree(tmp_path, "records_hbm_clean.csv", "records_por_failed.csv")
    r = run(root, bindir)
    assert r.returncode != 0
    assert "transistor power-on at ss_hot, 1 us: the transistor run failed" in r.stderr
    assert "power-on at ss_hot: the model is not shown to match" in r.stderr
    md = (root / "doc" / "records.md").read_text()
    assert "| ss_hot | 1 | 11 uA | **run failed** | not compared: the transistor run failed | " \
           "**not compared**: the transistor run failed |" in md
    assert "| tt | 1 | 11 uA | 10 uA | 1.10 | matches |" in md
    assert "power-on at tt:" not in r.stderr


@pytest.mark.parametrize("cell, what", [("x", "peak_v = 'x' is neither a number nor failed"),
                                        ("", "peak_v = '' is neither a number nor failed")])
def test_garbled_cell_fails_before_any_run(tmp_path, cell, what):
    root, bindir = tree(tmp_path, "records_hbm_clean.csv", "records_por_clean.csv")
    path = root / "doc" / "records" / "hbm_transistors.csv"
    lines = path.read_text().splitlines()
    lines[3] = "tt,2,%s,1500,0.5,1.3" % cell
    path.write_text("\n".join(lines) + "\n")
    r = run(root, bindir)
    assert r.returncode != 0 and what in r.stderr
    assert not (tmp_path / "signoff_args.txt").exists()
    assert not (root / "doc" / "records.md").exists()


def test_missing_record_fails(tmp_path):
    root, bindir = tree(tmp_path, "records_hbm_clean.csv", None)
    r = run(root, bindir)
    assert r.returncode != 0 and "por_transistors.csv is missing" in r.stderr
    assert not (tmp_path / "signoff_args.txt").exists()
