"""Tests of scripts/wire_loads.py: known answers on small netlists written here, a leaf's port
mapped through the drawn macro's instance line, missing and garbled inputs, and the wire loads
of spice/lois_clamp.spice held to the figures that the built extractions give."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "wire_loads.py"

TOP = """* top
.subckt top vdd vss
X0 vdd n vss leafa
C0 n vss 3f
C1 n m 2e-15
C2 m vss 7f
C3 vss vdd 1p
.ends
"""
LEAF_A = """* leaf a
.subckt leafa p q r
C0 q r 1f
C1 q p 0.5f
.ends
"""
LEAF_B = """* leaf b
.subckt leafb x y
C0 x y 2f
.ends
"""
DRAWN = """* drawn
.subckt top vdd vss
xa vdd n vss leafa
xb m n leafb
.ends
"""


def run(tmp, files, nets):
    for name, text in files.items():
        (tmp / name).write_text(text)
    args = [sys.executable, str(SCRIPT), str(tmp / "top.sp"), str(tmp / "drawn.sp"),
            str(tmp / "a.sp"), str(tmp / "b.sp"), "--nets", *nets]
    return subprocess.run(args, capture_output=True, text=True, timeout=60)


def figures(out):
    return {m.group(1): (float(m.group(2)), float(m.group(3)), float(m.group(4)))
            for m in re.finditer(r"wire_(\w+)_ff = ([-\d.]+) - ([-\d.]+) = ([-\d.]+)", out)}


def test_known_answer(tmp_path):
    # n: top 3 + 2 = 5 fF; leaves: leafa's q (1 + 0.5) and leafb's y (2) = 3.5 fF; adds 1.5 fF.
    # m: top 2 + 7 = 9 fF; leaves: leafb's x, 2 fF; adds 7 fF. The order of --nets is kept.
    p = run(tmp_path, {"top.sp": TOP, "drawn.sp": DRAWN, "a.sp": LEAF_A, "b.sp": LEAF_B},
            ["m", "n"])
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert f["n"] == pytest.approx((5.0, 3.5, 1.5))
    assert f["m"] == pytest.approx((9.0, 2.0, 7.0))
    assert p.stdout.index("wire_m_") < p.stdout.index("wire_n_")


def test_ports_map_through_the_instance(tmp_path):
    # leafa's port p sits on vdd: its 0.5 fF counts on vdd, not on a net named p.
    p = run(tmp_path, {"top.sp": TOP, "drawn.sp": DRAWN, "a.sp": LEAF_A, "b.sp": LEAF_B},
            ["vdd"])
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["vdd"] == pytest.approx((1000.0, 0.5, 999.5))


@pytest.mark.parametrize("files,nets,says", [
    ({"top.sp": TOP, "drawn.sp": DRAWN, "a.sp": LEAF_A}, ["n"], "b.sp"),
    ({"top.sp": TOP, "drawn.sp": DRAWN, "a.sp": LEAF_A, "b.sp": LEAF_B}, ["nope"], "no net nope"),
    ({"top.sp": TOP.replace("3f", "3q"), "drawn.sp": DRAWN, "a.sp": LEAF_A, "b.sp": LEAF_B},
     ["n"], "not a capacitance"),
    ({"top.sp": TOP.replace("C1 n m 2e-15", "C1 n m"), "drawn.sp": DRAWN, "a.sp": LEAF_A,
      "b.sp": LEAF_B}, ["n"], "without two nodes"),
    ({"top.sp": TOP, "drawn.sp": DRAWN, "a.sp": LEAF_A, "b.sp": LEAF_B.replace(".subckt", "*")},
     ["n"], "no .subckt"),
    ({"top.sp": TOP, "drawn.sp": DRAWN, "a.sp": LEAF_A, "b.sp": LEAF_B.replace("leafb", "other")},
     ["n"], "no leaf file holds"),
])
def test_bad_input_fails(tmp_path, files, nets, says):
    p = run(tmp_path, files, nets)
    assert p.returncode == 1
    assert says in p.stderr
    assert "wire_" not in p.stdout


def test_spice_takes_the_extracted_figures():
    # The estimates of spice/lois_clamp.spice are the figures of this build's extractions (`make
    # extracted`): the top cell and the five leaves. No extraction: the test fails.
    ext = ROOT / "build" / "extracted"
    leaves = [str(ext / f"lois_{c}.spice") for c in ("rc", "fci", "drv", "keep", "bigfet")]
    p = subprocess.run([sys.executable, str(SCRIPT), str(ext / "lois_clamp.spice"),
                        str(ROOT / "spice" / "lois_clamp_drawn.spice"), *leaves,
                        "--nets", "a", "trig", "b", "s", "g"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    spice = (ROOT / "spice" / "lois_clamp.spice").read_text()
    for net in ("a", "trig", "b", "s", "g"):
        m = re.search(rf"(?m)^xc\w*\s+{net}\s+vss\s+cparasitic\s+C=([\d.]+)f", spice)
        assert m, f"no wire load on {net} in spice/lois_clamp.spice"
        assert float(m.group(1)) == pytest.approx(f[net][2], abs=0.006)
