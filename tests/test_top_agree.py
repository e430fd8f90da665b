"""Tests of scripts/top_agree.py: a known difference, both orders, and missing or garbled runs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "top_agree.py"


def run(tmp, ext, est):
    paths = []
    for name, text in (("ext.out", ext), ("est.out", est)):
        if text is not None:
            (tmp / name).write_text(text)
        paths.append(str(tmp / name))
    md = tmp / "agree.md"
    p = subprocess.run([sys.executable, str(SCRIPT), *paths, str(md)],
                       capture_output=True, text=True, timeout=60)
    return p, md


def out(v):
    return f"signoff 1.6c\nhbm_top tt: peak_v={v}, clamp_a=1.29\nNot a sign-off.\n"


def test_known_difference_in_both_orders(tmp_path):
    # |2.0 - 2.01| / 2.0 = 0.5 %: within; the same figures swapped: |2.01 - 2.0| / 2.01 = 0.4975 %.
    p, md = run(tmp_path, out(2.0), out(2.01))
    assert p.returncode == 0, p.stderr
    assert float(p.stdout.split("=")[1]) == pytest.approx(0.5, abs=1e-3)
    assert "2.0000" in md.read_text() and "2.0100" in md.read_text()
    p, _ = run(tmp_path, out(2.01), out(2.0))
    assert p.returncode == 0
    assert float(p.stdout.split("=")[1]) == pytest.approx(0.4975, abs=1e-3)


def test_past_one_percent_fails(tmp_path):
    # 2.0 against 2.03: 1.5 %, over the limit, written down as OVER; a factor of 2 far more so.
    p, md = run(tmp_path, out(2.0), out(2.03))
    assert p.returncode == 1
    assert float(p.stdout.split("=")[1]) == pytest.approx(1.5, abs=1e-3)
    assert "OVER" in md.read_text()
    p, _ = run(tmp_path, out(2.0), out(4.0))
    assert p.returncode == 1


@pytest.mark.parametrize("ext,est", [
    (None, out(2.0)),                                   # a missing run
    (out(2.0), "hbm_top_est tt: clamp_a=1.29\n"),       # no peak
    (out(2.0), "hbm_top_est tt: peak_v=abc, x=1\n"),    # garbled
    (out(0), out(2.0)),                                 # an extracted peak of 0
])
def test_bad_input_fails(tmp_path, ext, est):
    p, md = run(tmp_path, ext, est)
    assert p.returncode == 1
    assert "top_agree_pct" not in p.stdout
    assert not md.exists()
