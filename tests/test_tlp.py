"""Known-answer tests of scripts/tlp.py, run as `make tlp` and the bench run it (a subprocess).

The window averages come from a made-up pulse whose mean over 70 to 90 % of the pulse is worked
out by hand, and differs from the mean over the flat top, the whole pulse or a window measured
from the edge's start. The on-resistance and the rail at 1.33 A come from a made-up straight-line
curve with a known slope and intercept. Where the script picks a largest value (the peak rail, the
worst corner), the values are also given in the other order. Bad input must fail with a message.
"""
import subprocess
import sys
from pathlib import Path

from test_waves import printed  # the `name = number` reader of the posts' tests

ROOT = Path(__file__).resolve().parent.parent
TLP = ROOT / "scripts" / "tlp.py"
CORNERS = ["tt", "ss_hot"]
LEVELS = [10, 20, 40, 60, 80, 100, 120]


def run(*args, env=None):
    return subprocess.run([sys.executable, str(TLP), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=120)


def figures(*args):
    return printed(run(*args))


def fails(*args, words=()):
    p = run(*args)
    assert p.returncode != 0
    assert p.stderr.strip()
    for w in words:
        assert w in p.stderr, p.stderr
    return p


def table(path, rows, header=("time", "src", "v_pin", "i_pin", "i_d")):
    lines = [" " + "  ".join(header)] + [" " + "  ".join("%.12e" % v for v in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


NS = 1e-9


def pulse_rows(late_first=False):
    """src: 0 to 50 V over 0..10 ns, held to 100 ns, 0 at 110 ns: half height at 5 and 105 ns, so
    the window is 75 to 95 ns. In it v_pin ramps linearly from 2 V at 75 ns to 3 V at 95 ns (mean
    2.5 V); before and after it sits at 1 V, with a 7 V spike at 3 ns. i_pin is 1 A up to 85 ns and
    2 A after (mean 1.5 A); i_d is i_pin less 0.1 A. Samples are unequal in spacing. With
    late_first the spike comes at 120 ns instead, after a 6 V one at 3 ns."""
    pts = []
    for t in [0, 1, 3, 5, 10, 40, 74.9, 75, 80, 84.999, 85, 90, 95, 95.1, 100, 105, 110, 120, 150]:
        src = 5 * t if t <= 10 else 50 if t <= 100 else max(0.0, 50 - 5 * (t - 100))
        v = 2 + (t - 75) / 20 if 75 <= t <= 95 else 1.0
        if t == 3:
            v = 6.0 if late_first else 7.0
        if t == 120 and late_first:
            v = 7.0
        i = 1.0 if t < 85 else 2.0
        pts.append([t * NS, src, v, i, i - 0.1])
    return pts


def test_window_known_answer(tmp_path):
    f = figures("window", "--file", table(tmp_path / "tlp.dat", pulse_rows()))
    assert abs(f["v_avg_v"] - 2.5) < 1e-3
    assert abs(f["i_avg_a"] - 1.5) < 1e-3
    assert abs(f["id_avg_a"] - 1.4) < 1e-3
    assert abs(f["peak_v"] - 7.0) < 1e-9


def test_peak_in_both_orders(tmp_path):
    f = figures("window", "--file", table(tmp_path / "tlp.dat", pulse_rows(late_first=True)))
    assert abs(f["peak_v"] - 7.0) < 1e-9
    assert abs(f["v_avg_v"] - 2.5) < 1e-3


def test_window_reads_signoff_dir(tmp_path):
    table(tmp_path / "tlp.dat", pulse_rows())
    p = subprocess.run([sys.executable, str(TLP), "window"], capture_output=True, text=True,
                       env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert p.returncode == 0, p.stderr
    assert "v_avg_v = 2.5" in p.stdout


def test_window_bad_input_fails(tmp_path):
    fails("window", "--file", tmp_path / "none.dat", words=["cannot read"])
    rows = pulse_rows()
    table(tmp_path / "a.dat", [r[:1] + r[2:] for r in rows], header=("time", "v_pin", "i_pin", "i_d"))
    fails("window", "--file", tmp_path / "a.dat", words=["no column 'src'"])
    bad = tmp_path / "b.dat"
    table(bad, rows)
    bad.write_text(bad.read_text().replace("5.000000000000e+01", "5.0x", 1))
    fails("window", "--file", bad, words=["cannot parse"])
    # no pulse, two pulses, and a run that stops inside the pulse
    table(tmp_path / "c.dat", [[r[0], 0.0] + r[2:] for r in rows])
    fails("window", "--file", tmp_path / "c.dat", words=["no pulse"])
    two = [[r[0], 50.0 if r[0] in (3 * NS, 40 * NS, 100 * NS) else 0.0] + r[2:] for r in rows]
    table(tmp_path / "d.dat", two)
    fails("window", "--file", tmp_path / "d.dat", words=["not one pulse"])
    table(tmp_path / "e.dat", [r for r in rows if r[0] <= 90 * NS])
    fails("window", "--file", tmp_path / "e.dat", words=["crosses half its peak 1 times"])


# ------------------------------------------------------------- record ----

def line_log(ron, v0, skip=(), garble=(), scale=1.0):
    """signoff sim's output for a made-up straight-line curve V = v0[c] + ron[c] * I, with
    I = scale * level / 50 (so 0.2 .. 2.4 A; 1.33 A lies between 60 and 80 V)."""
    out = ["Not a sign-off. made up for a test"]
    for c in CORNERS:
        for lv in LEVELS:
            if (c, lv) in skip:
                continue
            i = scale * lv / 50
            v = v0[c] + ron[c] * i
            figs = "v_avg_v=%.6g, i_avg_a=%.6g, id_avg_a=%.6g, peak_v=%.6g" % (v, i, i - 0.01, v + 0.1)
            if (c, lv) in garble:
                figs = figs.replace("v_avg_v=", "v_avg_v=x")
            out.append("tlp %s tlp_v=%.1f: %s" % (c, lv, figs))
    return "\n".join(out) + "\n"


def record(tmp_path, text):
    log = tmp_path / "sim.log"
    log.write_text(text)
    out = {k: tmp_path / ("tlp." + k) for k in ("csv", "md", "png")}
    p = run("record", log, "--levels", ",".join(map(str, LEVELS)), "--corners", ",".join(CORNERS),
            "--cmd", "made up", "--csv", out["csv"], "--md", out["md"], "--png", out["png"])
    return p, out


def summary(md_text):
    """{corner: (ron, rail at 1.33 A)} from the summary table of doc/tlp.md."""
    got = {}
    for line in md_text.splitlines():
        cells = [x.strip() for x in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] in CORNERS and cells[3].isdigit():
            got[cells[0]] = (float(cells[1]), float(cells[4]))
    return got


def test_record_known_answer(tmp_path):
    p, out = record(tmp_path, line_log({"tt": 0.8, "ss_hot": 1.1}, {"tt": 0.9, "ss_hot": 1.2}))
    assert p.returncode == 0, p.stderr
    md = out["md"].read_text()
    s = summary(md)
    # fit over 0.5 to 2.6 A: the levels from 40 V (0.8 A) up, five of them
    assert abs(s["tt"][0] - 0.8) < 2e-3 and abs(s["ss_hot"][0] - 1.1) < 2e-3
    assert abs(s["tt"][1] - (0.9 + 0.8 * 1.33)) < 2e-3
    assert abs(s["ss_hot"][1] - (1.2 + 1.1 * 1.33)) < 2e-3
    assert "| tt | 0.800 | 0.900 | 5 |" in md
    assert "Highest on-resistance: 1.100 ohm at ss_hot" in md
    assert "Highest rail at 1.33 A: 2.663 V at ss_hot" in md
    assert "MOS channel only" in md and "snapback" in md and "extracted" in md
    csv_lines = out["csv"].read_text().splitlines()
    assert csv_lines[0].startswith("# generated by scripts/tlp.py")
    assert csv_lines[1] == "corner,tlp_v,v_avg_v,i_avg_a,id_avg_a,peak_v"
    assert len(csv_lines) == 2 + len(CORNERS) * len(LEVELS)
    assert out["png"].stat().st_size > 1000


def test_record_worst_other_order(tmp_path):
    p, out = record(tmp_path, line_log({"tt": 1.3, "ss_hot": 0.7}, {"tt": 1.0, "ss_hot": 0.9}))
    assert p.returncode == 0, p.stderr
    md = out["md"].read_text()
    assert "Highest on-resistance: 1.300 ohm at tt" in md
    assert "Highest rail at 1.33 A: %.3f V at tt" % (1.0 + 1.3 * 1.33) in md


def test_record_failed_run_is_written_and_fails(tmp_path):
    ron, v0 = {"tt": 0.8, "ss_hot": 1.1}, {"tt": 0.9, "ss_hot": 1.2}
    p, out = record(tmp_path, line_log(ron, v0, skip={("ss_hot", 60)}, garble={("tt", 100)}))
    assert p.returncode == 1 and "2 of 14 runs gave no figures" in p.stderr
    csv_text = out["csv"].read_text()
    assert "ss_hot,60,failed,failed,failed,failed" in csv_text
    assert "tt,100,failed,failed,failed,failed" in csv_text
    md = out["md"].read_text()
    assert "| ss_hot | 60 | run failed: no figures |" in md
    assert "not known: the run at 60 V failed" in md and "not known: the run at 100 V failed" in md


def test_record_bad_input_fails(tmp_path):
    p, _ = record(tmp_path, "")
    assert p.returncode == 1 and "14 of 14 runs gave no figures" in p.stderr
    p = run("record", tmp_path / "none.log", "--levels", "10,20", "--corners", "tt", "--cmd", "x",
            "--csv", tmp_path / "a.csv", "--md", tmp_path / "a.md", "--png", tmp_path / "a.png")
    assert p.returncode == 1 and "no such file" in p.stderr
    p = run("record", tmp_path / "sim.log", "--levels", "20,10", "--corners", "tt", "--cmd", "x",
            "--csv", tmp_path / "a.csv", "--md", tmp_path / "a.md", "--png", tmp_path / "a.png")
    assert p.returncode != 0 and "levels must rise" in p.stderr


def test_curve_that_does_not_reach_1p33_fails(tmp_path):
    # the current of every level halved: 0.1 .. 1.2 A, all under 1.33 A
    p, out = record(tmp_path, line_log({"tt": 0.8, "ss_hot": 1.1}, {"tt": 0.9, "ss_hot": 1.2}, scale=0.5))
    assert p.returncode == 1 and "figures not known at tt, ss_hot" in p.stderr
    assert "not known: 1.33 A lies outside the levels' currents" in out["md"].read_text()
