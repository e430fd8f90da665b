"""Known answers for scripts/merge_fingers.py on a small extracted netlist written here."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")

# Four parallel fingers of one device, the second and fourth drawn the other way round (source
# first), with unequal areas so that a swap shows; one finger with another gate; a resistor and
# capacitors that must pass through unchanged.
CASE = """* case, extracted by Magic
.subckt cell d g s x
X0 d g s s sg13_hv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.45u pre_layout=0
X1 s g d s sg13_hv_nmos ad=3p pd=30u as=4p ps=40u w=10u l=0.45u pre_layout=0
X2 d g s s sg13_hv_nmos ad=5p pd=50u as=6p ps=60u w=10u l=0.45u pre_layout=0
X3 s g d s sg13_hv_nmos ad=7p pd=70u as=8p ps=80u w=10u l=0.45u pre_layout=0
X4 d x s s sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=0.45u pre_layout=0
X5 d x s rppd l=50u w=0.5u
Cw0 d g 2.5e-13
Cw1 d s 1.1e-12
.ends cell
"""


def run(tmp_path, text, *args):
    src = tmp_path / "in.spice"
    src.write_text(text)
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, SCRIPT, str(src), str(out), *args],
                       capture_output=True, text=True)
    return r, (out.read_text() if out.exists() else "")


def devices(text):
    return [ln.split() for ln in text.splitlines() if ln.startswith("X") and "sg13_" in ln]


def params(fields):
    return dict(f.split("=", 1) for f in fields[6:])


def test_all_fingers_in_one_device(tmp_path):
    r, out = run(tmp_path, CASE, "--max-fingers", "50")
    assert r.returncode == 0, r.stderr
    devs = devices(out)
    assert len(devs) == 2
    main = [d for d in devs if d[2] == "g"][0]
    p = params(main)
    # d is the pair's first net: drains of X0, X2 (d side) and X1, X3 (their 'as' side)
    # ad = 1 + 4 + 5 + 8 = 18p, as = 2 + 3 + 6 + 7 = 18p; pd = 10 + 40 + 50 + 80 = 180u,
    # ps = 20 + 30 + 60 + 70 = 180u; w = 4 x 10 = 40u, ng = 4
    assert main[1:5] == ["d", "g", "s", "s"]
    assert p["w"] == "40u" and p["ng"] == "4" and p["l"] == "0.45u"
    assert p["ad"] == "18p" and p["as"] == "18p"
    assert p["pd"] == "180u" and p["ps"] == "180u"
    assert p["pre_layout"] == "0"


def test_unequal_areas_are_swapped_with_orientation(tmp_path):
    # two fingers only, drawn d-first then s-first: ad = 1 + 4 = 5p, as = 2 + 3 = 5p is symmetric,
    # so use one s-first finger alone: its as (2p) must become the drain's area.
    text = CASE.replace("X0 d g s s", "X0 s g d s")
    r, out = run(tmp_path, text, "--max-fingers", "1")
    assert r.returncode == 0, r.stderr
    first = [d for d in devices(out) if d[0] == "X0"][0]
    p = params(first)
    assert first[1:5] == ["d", "g", "s", "s"]
    assert p["ad"] == "2p" and p["as"] == "1p" and p["pd"] == "20u" and p["ps"] == "10u"


def test_groups_of_at_most_n_fingers(tmp_path):
    r, out = run(tmp_path, CASE, "--max-fingers", "3")
    assert r.returncode == 0, r.stderr
    main = [d for d in devices(out) if d[2] == "g"]
    assert [params(d)["ng"] for d in main] == ["3", "1"]
    assert [params(d)["w"] for d in main] == ["30u", "10u"]


def test_other_lines_are_kept(tmp_path):
    r, out = run(tmp_path, CASE, "--max-fingers", "50")
    for line in ("X5 d x s rppd l=50u w=0.5u", "Cw0 d g 2.5e-13", "Cw1 d s 1.1e-12",
                 ".subckt cell d g s x", ".ends cell"):
        assert line in out.splitlines()
    assert "X4 d x s s sg13_hv_nmos w=10u l=0.45u ng=1" in out


def test_missing_and_garbled_inputs_fail(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                        str(tmp_path / "o.spice")], capture_output=True)
    assert r.returncode == 1
    r, _ = run(tmp_path, CASE.replace(" w=10u l=0.45u pre_layout=0\nX1", " l=0.45u pre_layout=0\nX1"))
    assert r.returncode == 1 and "no w" in r.stderr
    r, _ = run(tmp_path, CASE.replace("ad=3p", "ad=three"))
    assert r.returncode == 1
    r, _ = run(tmp_path, CASE.replace(".subckt cell d g s x\n", ""))
    assert r.returncode == 1
