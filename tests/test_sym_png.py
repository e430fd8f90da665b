"""Tests of scripts/sym_png.py, the symbol picture for the README (doc/plots/lois_clamp_sym.png).

tests/cases/sym_case.sym is a 100 x 50 box with a pin at its top-left corner (0, 0) and a filled
triangle near its bottom-right one. At 3 px a unit and 12 units of margin the picture is
(102 + 24) * 3 = 378 by (52 + 24) * 3 = 228 px, and a point (x, y) of the symbol lands on pixel
((x + 14) * 3, (y + 14) * 3): the pin (0, 0) on (42, 42), red; the triangle's inside (84, 37) on
(294, 153), black; the box's empty middle (40, 25) on (162, 117), white. A y axis the wrong way
up would put the pin 150 px lower. A missing file and garbled lines stop it and leave no PNG.
"""
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sym_png.py"
CASE = ROOT / "tests" / "cases" / "sym_case.sym"


def run(sym, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(sym), str(out)], capture_output=True,
                          text=True, timeout=120)


def test_case_known_pixels(tmp_path):
    import matplotlib.image as mpimg
    out = tmp_path / "case.png"
    r = run(CASE, out)
    assert r.returncode == 0, r.stderr
    head = out.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", head[16:24]) == (378, 228)
    img = mpimg.imread(str(out))
    red, black, white = img[42, 42, :3], img[153, 294, :3], img[117, 162, :3]
    assert red[0] > 0.8 and red[1] < 0.2 and red[2] < 0.2
    assert max(black) < 0.2
    assert min(white) > 0.9


def test_the_clamp_symbol_draws(tmp_path):
    out = tmp_path / "clamp.png"
    r = run(ROOT / "xschem" / "lois_clamp.sym", out)
    assert r.returncode == 0, r.stderr
    assert "lois_clamp.sym" in r.stdout and out.is_file()


def test_missing_file_fails(tmp_path):
    out = tmp_path / "out.png"
    r = run(tmp_path / "nosuch.sym", out)
    assert r.returncode != 0 and "cannot read" in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("line", [
    "L 4 0 0 abc 50 {}",                      # text in a coordinate
    "L 4 0 0 100 {}",                         # a short line
    "P 4 4 70 30 90 30 90 45 {fill=true}",    # four points announced, three given
    "Q 4 0 0 1 1 {}",                         # an unknown object
    "B 5 -2 -2 2 2 {name=a dir=inout",        # unclosed attributes
])
def test_garbled_line_fails(tmp_path, line):
    sym = tmp_path / "bad.sym"
    sym.write_text(CASE.read_text() + line + "\n")
    out = tmp_path / "out.png"
    r = run(sym, out)
    assert r.returncode != 0 and "sym_png.py: cannot read" in r.stderr, r.stderr
    assert not out.exists()


def test_nothing_to_draw_fails(tmp_path):
    sym = tmp_path / "empty.sym"
    sym.write_text("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
    out = tmp_path / "out.png"
    r = run(sym, out)
    assert r.returncode != 0 and "nothing to draw" in r.stderr
    assert not out.exists()
