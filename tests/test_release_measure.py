"""Known answers for the release measure of benches/step.sp (R4), on a forced gate pulse.

The step, latchon and pupfire decks take release_us with ngspice's own meas: the last time g is at
or above 0.1 V after t_step (`when ... fall=last`), less t_step; 0 if g never gets there; a gate
still there at the end of the run reads as on for the rest of it. These tests put the very lines of
benches/step.sp (from `let t_step` to the end marker) into tests/cases/forced_pulse.sp and run
ngspice, and hold the other two decks to the same lines.
"""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START, END = "* ---- release:", "* ---- end of release"

TAU = 1e3 * 1e-12   # Rs * Cg in forced_pulse.sp
TR = 10e-9          # linear edges of the PWL source
LEVEL = 0.1


def read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


def block(deck):
    """The measure lines of a bench: from its `let t_step` line to the end marker."""
    text = read(deck)
    i = text.index("let t_step")
    j = text.index(END) + len(END)
    return text[i:j]


def common_part(deck):
    text = block(deck)
    return text[text.index(START):]


def fall_crossing(v, level=LEVEL, tau=TAU, tr=TR):
    """Time after the start of a falling ramp (v -> 0 in tr, from a settled v) at which the
    RC-filtered gate falls through level.
    During the ramp:  g(t) = v - (v / tr) * (t - tau * (1 - exp(-t / tau)))
    after it:         g(t) = g(tr) * exp(-(t - tr) / tau)"""
    g_tr = v * tau / tr * (1 - math.exp(-tr / tau))
    if g_tr <= level:
        lo, hi = 0.0, tr
        for _ in range(200):
            mid = (lo + hi) / 2
            g = v - v / tr * (mid - tau * (1 - math.exp(-mid / tau)))
            lo, hi = (mid, hi) if g > level else (lo, mid)
        return lo
    return tr + tau * math.log(g_tr / level)


def run_case(tmp_path, v1, v2, w2="1u"):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    case = read("tests/cases/forced_pulse.sp")
    assert "* RELEASE MEASURE" in case
    case = case.replace("w1=3u v1=0.05", "w1=3u v1=%g" % v1)
    case = case.replace("w2=1u v2=0", "w2=%s v2=%g" % (w2, v2))
    case = case.replace("* RELEASE MEASURE", block("benches/step.sp"))
    deck = tmp_path / "case.sp"
    deck.write_text(case)
    p = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    out = {}
    for name in ("release_us", "g_max_v"):
        m = re.search(r"^%s = (\S+)$" % name, p.stdout, re.M)
        assert m, "no %s in the output:\n%s" % (name, p.stdout)
        out[name] = float(m.group(1))
    return out


def test_fall_crossing_formula():
    # about 9/10 of the edge plus the RC delay tau: just under 10 ns
    assert abs(fall_crossing(1.0) - (9e-9 + TAU)) <= 0.01e-9


def test_never_crossing_is_zero(tmp_path):
    f = run_case(tmp_path, 0.05, 0)
    assert f["release_us"] == 0.0
    assert abs(f["g_max_v"] - 0.05) <= 1e-4


def test_one_pulse(tmp_path):
    # the falling edge starts 2 + 3 us after the step
    f = run_case(tmp_path, 1, 0)
    assert abs(f["release_us"] - (5e-6 + fall_crossing(1.0)) * 1e6) <= 1e-3   # 1 ns
    assert abs(f["g_max_v"] - 1.0) <= 1e-3


def test_refire_is_the_last_interval_not_the_first(tmp_path):
    # the re-fire's falling edge starts 12 + 1 us after the step
    f = run_case(tmp_path, 1, 1)
    assert abs(f["release_us"] - (13e-6 + fall_crossing(1.0)) * 1e6) <= 1e-3


def test_refire_higher_than_the_first_pulse(tmp_path):
    # a 0.5 V first pulse and a 1 V re-fire: the peak is the re-fire's, the release its end
    f = run_case(tmp_path, 0.5, 1)
    assert abs(f["g_max_v"] - 1.0) <= 1e-3
    assert abs(f["release_us"] - (13e-6 + fall_crossing(1.0)) * 1e6) <= 1e-3


def test_gate_still_on_at_the_end_is_on_for_the_rest_of_the_run(tmp_path):
    # the re-fire lasts 30 us from 52 us: still at 1 V at 75 us, so 35 us, never 0
    f = run_case(tmp_path, 1, 1, w2="30u")
    assert abs(f["release_us"] - 35.0) <= 1e-6


@pytest.mark.parametrize("deck", ["benches/latchon.sp", "benches/pupfire.sp"])
def test_the_other_decks_use_the_same_lines(deck):
    assert common_part(deck) == common_part("benches/step.sp")
