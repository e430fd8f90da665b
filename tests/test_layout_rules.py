"""Known answers for scripts/layout_rules.py on small GDS cases written here.

Each case is drawn in um with the kit's layer numbers: Activ 1/0, pSD 14/0, NWell 31/0, Metal2
10/0, TopMetal2 134/0. The answers are worked out from the drawn coordinates in the comments.
"""
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL, M2, TM2 = (1, 0), (14, 0), (31, 0), (10, 0), (134, 0)


def write(path, boxes):
    """boxes: list of ((layer, datatype), x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for ld, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def figures(path):
    return {name: value for name, value, _, _ in layout_rules.measure(path)}


def nplus_and_tie(farthest):
    # N+ active 0..1 um in x; a tie (Activ under pSD) whose near edge sits at x = farthest, so the
    # farthest point of the N+ (x = 0) is `farthest` um from the tie.
    return [(ACTIV, 0, 0, 1, 1), (ACTIV, farthest, 0, farthest + 1, 1),
            (PSD, farthest - 0.1, -0.1, farthest + 1.1, 1.1)]


def test_lu_b_passes_by_a_little(tmp_path):
    p = write(tmp_path / "a.gds", nplus_and_tie(19.9))
    assert figures(p)["lu_b_um"] == pytest.approx(19.9, abs=0.02)
    assert subprocess.run([sys.executable, os.path.join(ROOT, "scripts/layout_rules.py"), p],
                          capture_output=True).returncode == 0


def test_lu_b_broken_by_a_little(tmp_path):
    p = write(tmp_path / "b.gds", nplus_and_tie(20.1))
    assert figures(p)["lu_b_um"] == pytest.approx(20.1, abs=0.02)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/layout_rules.py"), p],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "lu_b_um = 20.1" in r.stdout and "BROKEN" in r.stdout


def test_lu_b_ignores_n_active_in_a_well_and_takes_the_farthest(tmp_path):
    # two N+ pieces at 5 and 12 um from one tie; a third one 30 um away but inside an NWell (an
    # ntap, not a latch-up site). The answer is the farther p-well one: 12 um, in either order.
    for order in (1, -1):
        boxes = [(ACTIV, 100, 0, 101, 1), (PSD, 99.9, -0.1, 101.1, 1.1)]
        pieces = [(ACTIV, 95 - 1, 0, 95, 1), (ACTIV, 88 - 1, 0, 88, 1)][::order]
        boxes += pieces + [(ACTIV, 69, 0, 70, 1), (NWELL, 68, -1, 71, 2)]
        p = write(tmp_path / ("c%d.gds" % order), boxes)
        # the 88 um piece's far edge is at x = 87: 100 - 87 = 13 um
        assert figures(p)["lu_b_um"] == pytest.approx(13.0, abs=0.02)


def test_lu_b_none_without_n_active_and_inf_without_tie(tmp_path):
    p = write(tmp_path / "d.gds", [(M2, 0, 0, 1, 1)])
    assert figures(p)["lu_b_um"] is None
    p = write(tmp_path / "e.gds", [(ACTIV, 0, 0, 1, 1)])
    assert figures(p)["lu_b_um"] == float("inf")


def wide_pair(space, wide=12.0, run=20.0):
    # a Metal2 line `wide` um wide and a 1 um neighbour `space` um away, both `run` um long
    return [(M2, 0, 0, wide, run), (M2, wide + space, 0, wide + space + 1, run)]


def test_wide_space_passes_and_breaks_by_a_little(tmp_path):
    p = write(tmp_path / "f.gds", wide_pair(0.62))
    assert figures(p)["wide_space_um Metal2"] == pytest.approx(0.62, abs=0.001)
    p = write(tmp_path / "g.gds", wide_pair(0.58))
    assert figures(p)["wide_space_um Metal2"] == pytest.approx(0.58, abs=0.001)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/layout_rules.py"), p],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "Metal2 = 0.580" in r.stdout and "BROKEN" in r.stdout


def test_wide_space_skips_narrow_lines_and_short_runs(tmp_path):
    # 8 um is not wider than 10 um; a run of 9 um is not over 10 um
    p = write(tmp_path / "h.gds", wide_pair(0.3, wide=8.0))
    assert figures(p)["wide_space_um Metal2"] is None
    p = write(tmp_path / "i.gds", wide_pair(0.3, run=9.0))
    assert figures(p)["wide_space_um Metal2"] is None


def test_wide_space_takes_the_least_in_either_order(tmp_path):
    # neighbours at 2.0 and 0.8 um on either side of one wide line: 0.8 um, in either order
    for a, b in ((2.0, 0.8), (0.8, 2.0)):
        boxes = [(M2, 0, 0, 12, 20), (M2, 12 + a, 0, 13 + a, 20), (M2, -b - 1, 0, -b, 20)]
        p = write(tmp_path / ("j%g.gds" % a), boxes)
        assert figures(p)["wide_space_um Metal2"] == pytest.approx(0.8, abs=0.001)


def test_topmetal2_uses_its_own_rule(tmp_path):
    # TopMetal2: wider than 5 um, run over 50 um, at least 5 um: 4.9 um breaks it
    p = write(tmp_path / "k.gds", [(TM2, 0, 0, 6, 60), (TM2, 10.9, 0, 12.9, 60)])
    assert figures(p)["wide_space_um TopMetal2"] == pytest.approx(4.9, abs=0.001)


def test_missing_and_garbled_files_fail(tmp_path):
    script = os.path.join(ROOT, "scripts/layout_rules.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.gds")], capture_output=True)
    assert r.returncode == 2
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    r = subprocess.run([sys.executable, script, str(bad)], capture_output=True)
    assert r.returncode == 2
    r = subprocess.run([sys.executable, script], capture_output=True)
    assert r.returncode == 2
