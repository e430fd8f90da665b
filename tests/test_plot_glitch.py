"""Tests of scripts/plot_glitch.py, the plot of `make glitch-sweep`.

A small record in glitch_sweep.tcl's layout is read back to known series (sorted by height,
"failed" points left out and counted) and drawn, one panel a record, into an 800 x 500 PNG; a
missing file, a name that is not glitch_LABEL.csv, a missing column and a garbled cell stop the
script with a message and exit status 1, and leave no PNG.
"""
import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_glitch.py"
SPEC = importlib.util.spec_from_file_location("plot_glitch", SCRIPT)
plot_glitch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_glitch)

HEADER = "corner,glitch_v,rail_min_v,ton_ns,id_after_ua,g_max_v"


def write(path, rows, header=HEADER):
    path.write_text("# made up for a test\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def records(tmp_path):
    a = write(tmp_path / "glitch_landed.csv", ["tt,1.0,0.77,2230,54132,1.3", "tt,0.5,1.32,0,0.0002,0.02",
                                               "ss_hot,0.5,failed,failed,failed,failed", "ss_hot,1.0,0.9,1,2,3"])
    b = write(tmp_path / "glitch_redesign.csv", ["tt,0.5,1.32,0,0.0002,0.02", "tt,1.0,1.31,5,0.0002,0.8"])
    return a, b


def run(args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def png_size(path):
    head = Path(path).read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_read_known_answer(tmp_path):
    a, _ = records(tmp_path)
    series, failed = plot_glitch.read(a)
    assert series == {"tt": [(0.5, 1.32), (1.0, 0.77)], "ss_hot": [(1.0, 0.9)]}
    assert failed == 1
    assert plot_glitch.label(a) == "landed"


def test_draws_two_panels(tmp_path):
    a, b = records(tmp_path)
    out = tmp_path / "glitch_sweep.png"
    r = run([out, a, b])
    assert r.returncode == 0, r.stderr
    assert png_size(out) == (800, 500)
    assert "(landed, redesign)" in r.stdout


def test_missing_file_fails(tmp_path):
    a, _ = records(tmp_path)
    out = tmp_path / "glitch_sweep.png"
    r = run([out, a, tmp_path / "glitch_none.csv"])
    assert r.returncode == 1 and "no such file" in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("name, rows, header, what", [
    ("glitch_x.csv", ["tt,0.5,abc,0,0,0"], HEADER, "not a number"),
    ("glitch_x.csv", ["tt,0.5,0,0,0"], "corner,glitch_v,ton_ns,id_after_ua,g_max_v", "no column rail_min_v"),
    ("glitch_x.csv", ["typ,0.5,1.3,0,0,0"], HEADER, "corner 'typ'"),
    ("glitch_x.csv", [], HEADER, "no rows"),
    ("sweep_x.csv", ["tt,0.5,1.3,0,0,0"], HEADER, "not a glitch_LABEL.csv"),
])
def test_garbled_record_fails(tmp_path, name, rows, header, what):
    a, _ = records(tmp_path)
    bad = write(tmp_path / name, rows, header)
    out = tmp_path / "glitch_sweep.png"
    r = run([out, a, bad])
    assert r.returncode == 1 and what in r.stderr
    assert not out.exists()
