"""Known-answer tests of benches/waves.py, run as CI runs it (a subprocess).

Each figure is checked against a value worked out by hand from the table,
with a tolerance far below a factor of 2 or the distance to the figure a
swapped edge would give. Where the script picks a first, last or largest
value, the table is also checked with the values in the other order. Bad
input must give a non-zero exit, a message on stderr and no figure.
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WAVES = ROOT / "benches" / "waves.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(WAVES), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def figures(*args, env=None):
    """Run waves.py, require success, return {name: float}."""
    return printed(run(*args, env=env))


def printed(p):
    """The `name = number` lines of a post's run, which must have succeeded, as {name: float}."""
    assert p.returncode == 0, p.stderr
    assert p.stderr == ""
    out = {}
    for line in p.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, "not a 'name = number' line: %r" % line
        out[name] = float(value)
    return out


def fails(*args, words=(), env=None):
    """Run waves.py, require a failure with a message and no figure."""
    p = run(*args, env=env)
    assert p.returncode != 0
    assert p.stdout == ""
    assert p.stderr.strip()
    for w in words:
        assert w in p.stderr, p.stderr
    return p


def table(path, header, rows):
    """Write a wrdata-style table (header line, then one row a line)."""
    lines = [" " + "  ".join(header)]
    lines += [" " + "  ".join("%.12e" % v if isinstance(v, float) else str(v) for v in r)
              for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def reverse_values(rows):
    """Same time column, the other columns in reverse time order."""
    return [[r[0]] + v[1:] for r, v in zip(rows, reversed(rows))]


def close(a, b, tol):
    return abs(a - b) <= tol


# ----------------------------------------------------------------- hbm ----

NS = 1e-9


def hbm_rows(first_ns, second_ns):
    """Gate on 10 ns .. 10 + first, and 300 ns .. 300 + second (0.5 V
    crossings at the middle of 1 ns edges). Rail 5 V during the zap, 1.15 V
    at the first release, then 1.6 V at 200 ns and 1.3 V at 700 ns."""
    r1, r2 = 10 + first_ns, 300 + second_ns
    pts = [(0, 0.0, 0.0), (9.5, 4.0, 0.0), (10.5, 5.0, 1.0),
           (r1 - 0.5, 1.2, 1.0), (r1 + 0.5, 1.1, 0.0), (200, 1.6, 0.0),
           (299.5, 1.0, 0.0), (300.5, 1.0, 1.0), (r2 - 0.5, 1.0, 1.0),
           (r2 + 0.5, 1.0, 0.0), (700, 1.3, 0.0), (1000, 1.0, 0.0)]
    return [[t * NS, rail, g] for t, rail, g in pts]


def hbm(path, *extra):
    return figures("hbm", *extra, "--file", path)


@pytest.mark.parametrize("first,second", [(100, 150), (150, 100)])
def test_hbm_on_time_is_the_first_interval_not_the_longest(tmp_path, first, second):
    p = table(tmp_path / "h.dat", ["time", "rail", "gate"], hbm_rows(first, second))
    f = hbm(p)
    assert close(f["on_ns"], first, 1e-3)
    assert close(f["release_us"], (10 + first) * 1e-3, 1e-6)
    assert f["pulses"] == 2


def test_hbm_peak_after_is_after_the_release_in_both_orders(tmp_path):
    rows = hbm_rows(100, 150)
    f = hbm(table(tmp_path / "a.dat", ["time", "rail", "gate"], rows))
    # the 5 V during the zap is before the release and does not count
    assert close(f["peak_after_v"], 1.6, 1e-9)
    later = [[t, {1.6: 1.3, 1.3: 1.6}.get(rail, rail), g] for t, rail, g in rows]
    f = hbm(table(tmp_path / "b.dat", ["time", "rail", "gate"], later))
    assert close(f["peak_after_v"], 1.6, 1e-9)


def test_hbm_peak_after_starts_at_the_release_instant(tmp_path):
    # rail only falls after the release at 110 ns: the peak is the rail at
    # the release, 1.15 V (half-way down 1.2 -> 1.1 V), not the 1.1 V sample
    rows = [[t * NS, rail, g] for t, rail, g in
            [(0, 0.0, 0.0), (9.5, 4.0, 0.0), (10.5, 5.0, 1.0), (109.5, 1.2, 1.0),
             (110.5, 1.1, 0.0), (300, 1.0, 0.0), (1000, 1.0, 0.0)]]
    f = hbm(table(tmp_path / "h.dat", ["time", "rail", "gate"], rows))
    assert close(f["peak_after_v"], 1.15, 1e-9)
    assert f["pulses"] == 1


def test_hbm_pulses_counted(tmp_path):
    rows = [[0.0, 0.0, 0.0]]
    for k in range(3):
        t0 = 100 * k + 10
        rows += [[(t0 - 0.5) * NS, 1.0, 0.0], [(t0 + 0.5) * NS, 1.0, 1.0],
                 [(t0 + 49.5) * NS, 1.0, 1.0], [(t0 + 50.5) * NS, 1.0, 0.0]]
    rows.append([1000 * NS, 1.0, 0.0])
    f = hbm(table(tmp_path / "h.dat", ["time", "rail", "gate"], rows))
    assert f["pulses"] == 3
    assert close(f["on_ns"], 50, 1e-3)


def test_hbm_level_option(tmp_path):
    # gate 0 -> 1 V over 9.5-10.5 ns and back over 109.5-110.5 ns:
    # at 0.25 V the interval is 9.75 .. 110.25 ns
    f = hbm(table(tmp_path / "h.dat", ["time", "rail", "gate"], hbm_rows(100, 150)),
            "--level", "0.25")
    assert close(f["on_ns"], 100.5, 1e-3)


def test_hbm_start_leaves_out_the_power_up(tmp_path):
    # a power-up pulse of the gate at 1 .. 2 us, then the zap's table of hbm_rows shifted to
    # start at 40 us: from --start 40u the power-up is left out, times count from 40 us
    zap = [[40e-6 + t, rail, g] for t, rail, g in hbm_rows(100, 150)[1:]]
    rows = [[0.0, 0.0, 0.0], [1e-6, 1.0, 1.0], [2e-6, 1.0, 0.0], [39e-6, 9.0, 0.0]] + zap
    p = table(tmp_path / "h.dat", ["time", "rail", "gate"], rows)
    f = hbm(p, "--start", "40u")
    assert close(f["on_ns"], 100, 1e-3)
    assert close(f["release_us"], 110e-3, 1e-6)
    assert f["pulses"] == 2
    assert close(f["peak_after_v"], 1.6, 1e-9)
    # without --start the power-up is the first interval, and the 9 V before the zap is after it
    f = hbm(p)
    assert f["pulses"] == 3
    assert close(f["peak_after_v"], 9.0, 1e-9)


def test_hbm_start_outside_the_run_fails(tmp_path):
    fails("hbm", "--start", "2m", "--file",
          table(tmp_path / "h.dat", ["time", "rail", "gate"], hbm_rows(100, 150)),
          words=("outside the run",))


def test_hbm_columns_found_by_name(tmp_path):
    rows = [[t, g, rail] for t, rail, g in hbm_rows(100, 150)]
    f = hbm(table(tmp_path / "h.dat", ["time", "gate", "rail"], rows))
    assert close(f["on_ns"], 100, 1e-3)
    assert close(f["peak_after_v"], 1.6, 1e-9)


def test_hbm_still_on_at_the_end_fails(tmp_path):
    rows = hbm_rows(100, 150)[:-3] + [[1000 * NS, 1.0, 1.0]]
    fails("hbm", "--file", table(tmp_path / "h.dat", ["time", "rail", "gate"], rows),
          words=("still on",))


# --------------------------------------------------------- bad input ----

# a zap table: the gate on from 10 to 20 us, the rail at 1 V throughout
GOOD_HBM = [[0.0, 1.0, 0.0], [10e-6, 1.0, 1.0], [20e-6, 1.0, 1.0], [21e-6, 1.0, 0.0],
            [30e-6, 1.0, 0.0]]
HBM_HEADER = ["time", "rail", "gate"]


def hbm_fails(path, words=()):
    return fails("hbm", "--file", path, words=words)


def test_missing_file_fails(tmp_path):
    hbm_fails(tmp_path / "none.dat", words=("cannot read",))


def test_missing_column_fails(tmp_path):
    rows = [[i * 1e-6, 0.0, 0.0] for i in range(80)]
    hbm_fails(table(tmp_path / "m.dat", ["time", "gate", "vdd"], rows), words=("no column",))


def test_header_not_starting_with_time_fails(tmp_path):
    hbm_fails(table(tmp_path / "h.dat", ["rail", "time", "gate"],
                    [[r, t, g] for t, r, g in GOOD_HBM]), words=("time",))


def test_no_header_fails(tmp_path):
    p = table(tmp_path / "h.dat", HBM_HEADER, GOOD_HBM)
    p.write_text("\n".join(p.read_text().splitlines()[1:]) + "\n")
    hbm_fails(p, words=("header",))


@pytest.mark.parametrize("bad", ["1.0e-0x", "0.5V", "--", "1,5"])
def test_garbled_number_fails(tmp_path, bad):
    rows = [list(r) for r in GOOD_HBM]
    rows[2][2] = bad
    hbm_fails(table(tmp_path / "g.dat", HBM_HEADER, rows), words=("parse",))


def test_missing_field_fails(tmp_path):
    p = table(tmp_path / "f.dat", HBM_HEADER, GOOD_HBM)
    lines = p.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:2])
    p.write_text("\n".join(lines) + "\n")
    hbm_fails(p, words=("fields",))


@pytest.mark.parametrize("t3", [15e-6, 20e-6])   # going back, standing still
def test_time_not_increasing_fails(tmp_path, t3):
    rows = [list(r) for r in GOOD_HBM]
    rows[3][0] = t3                                 # the row before is at 20 us
    hbm_fails(table(tmp_path / "t.dat", HBM_HEADER, rows), words=("not increasing",))


@pytest.mark.parametrize("bad", ["nan", "-nan", "inf"])
@pytest.mark.parametrize("col", [0, 1, 2])
def test_nan_fails(tmp_path, bad, col):
    rows = [list(r) for r in GOOD_HBM]
    rows[2][col] = bad
    hbm_fails(table(tmp_path / "n.dat", HBM_HEADER, rows), words=("NaN",))


def test_nan_in_an_unused_column_fails(tmp_path):
    rows = [r + [0.0] for r in GOOD_HBM]
    rows[1][3] = "nan"
    hbm_fails(table(tmp_path / "n.dat", HBM_HEADER + ["vdd"], rows), words=("NaN",))


@pytest.mark.parametrize("nrows", [0, 1])
def test_fewer_than_two_rows_fails(tmp_path, nrows):
    hbm_fails(table(tmp_path / "r.dat", HBM_HEADER, GOOD_HBM[:nrows]), words=("fewer than 2",))


def test_empty_file_fails(tmp_path):
    p = tmp_path / "e.dat"
    p.write_text("\n")
    hbm_fails(p, words=("empty",))


def test_the_good_table_passes(tmp_path):
    # the table the cases above garble
    f = figures("hbm", "--file", table(tmp_path / "ok.dat", HBM_HEADER, GOOD_HBM))
    # on from the 0.5 V crossing at 5 us (0 -> 1 V over 0..10 us) to 20.5 us: 15.5 us
    assert close(f["on_ns"], 15.5e3, 1e-6) and f["pulses"] == 1
