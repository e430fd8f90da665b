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
    p = run(*args, env=env)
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


# ---------------------------------------------------------------- step ----

def step(name, t_step="40u", *extra):
    return figures("step", "--t-step", t_step, *extra, "--file", CASES / name)


def test_step_never_crosses_gives_zero():
    f = step("step_flat.dat")
    assert f["release_us"] == 0.0
    assert close(f["g_max_v"], 0.02, 1e-9)


def test_step_one_pulse_is_its_end_less_the_step():
    # on at 40 us, falls 1 -> 0 between 42.91 and 43.01 us: 0.1 V at 43.00 us
    f = step("step_pulse.dat")
    assert close(f["release_us"], 3.0, 1e-4)
    assert close(f["g_max_v"], 1.0, 1e-9)


def test_step_level_option_moves_the_crossing():
    # 0.5 V is crossed half-way down the 42.91-43.01 us edge: 42.96 us
    f = step("step_pulse.dat", "40u", "--level", "0.5")
    assert close(f["release_us"], 2.96, 1e-4)


def test_step_refire_is_the_last_interval_not_the_first():
    # first pulse ends at 43.00 us, re-fire 0.8 -> 0 between 51.93 and 52.01 us
    # crosses 0.1 V at 51.93 + 0.08 * 0.7 / 0.8 = 52.00 us
    f = step("step_refire.dat")
    assert close(f["release_us"], 12.0, 1e-4)
    assert close(f["g_max_v"], 1.0, 1e-9)


def test_step_refire_peak_in_both_orders(tmp_path):
    rows = [[0.0, 0.0], [39.99e-6, 0.0], [40e-6, 1.0], [42.91e-6, 1.0],
            [43.01e-6, 0.0], [50e-6, 0.0], [50.01e-6, 0.8], [51.93e-6, 0.8],
            [52.01e-6, 0.0], [80e-6, 0.0]]
    # re-fire higher than the first pulse: 0.8 first, then 1.0
    swapped = [[t, {1.0: 0.8, 0.8: 1.0}.get(g, g)] for t, g in rows]
    f = figures("step", "--t-step", "40u",
                "--file", table(tmp_path / "s.dat", ["time", "gate"], swapped))
    assert close(f["g_max_v"], 1.0, 1e-9)
    # re-fire falls 1.0 -> 0 over 51.93-52.01 us: 0.1 V at 52.002 us
    assert close(f["release_us"], 12.002, 1e-4)


def test_step_gate_exactly_at_the_level_counts_as_on(tmp_path):
    # a plateau at exactly 0.1 V from 42 to 45 us is on (gate >= level)
    rows = [[0.0, 0.0], [40e-6, 0.0], [42e-6, 0.1], [45e-6, 0.1], [46e-6, 0.0],
            [80e-6, 0.0]]
    f = figures("step", "--t-step", "40u",
                "--file", table(tmp_path / "s.dat", ["time", "gate"], rows))
    assert close(f["release_us"], 5.0, 1e-4)


def test_step_gate_already_high_at_the_step_time():
    # gate 0.2 at 30 us falling to 0 at 50 us: 0.15 V at a step at 35 us,
    # 0.1 V at 40 us, so on from the step itself until 40 us
    f = step("step_high_at_t.dat", "35u")
    assert close(f["release_us"], 5.0, 1e-4)
    # the 0.2 V before the step does not count
    assert close(f["g_max_v"], 0.15, 1e-9)


def test_step_ignores_a_pulse_before_the_step():
    f = step("step_high_at_t.dat", "50u")
    assert f["release_us"] == 0.0
    assert close(f["g_max_v"], 0.0, 1e-12)


def test_step_time_spellings_agree():
    a = step("step_pulse.dat", "40u")
    b = step("step_pulse.dat", "4e-5")
    c = step("step_pulse.dat", "40000n")
    assert a == b == c


def test_step_run_too_short_fails():
    # ends at 60 us, the step is at 40 us: less than 30 us after it
    fails("step", "--t-step", "40u", "--file", CASES / "step_short.dat",
          words=("run ends",))


def test_step_run_ending_exactly_30us_after_the_step_passes(tmp_path):
    # step at 12 us, run to 42 us: exactly the 30 us asked for
    rows = [[0.0, 0.0], [12e-6, 0.0], [13e-6, 1.0], [14e-6, 1.0], [15e-6, 0.0],
            [42e-6, 0.0]]
    f = figures("step", "--t-step", "12u",
                "--file", table(tmp_path / "s.dat", ["time", "gate"], rows))
    # falls 1 -> 0 over 14-15 us: 0.1 V at 14.9 us
    assert close(f["release_us"], 2.9, 1e-4)


def test_step_still_high_at_the_end_fails():
    fails("step", "--t-step", "40u", "--file", CASES / "step_still_high.dat",
          words=("still",))


def test_step_step_time_outside_the_run_fails():
    fails("step", "--t-step", "-1u", "--after", "0", "--file", CASES / "step_flat.dat")


def test_default_table_comes_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "step_pulse.dat", tmp_path / "step.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    f = figures("step", "--t-step", "40u", env=env)
    assert close(f["release_us"], 3.0, 1e-4)


def test_no_file_and_no_signoff_dir_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    fails("step", "--t-step", "40u", env=env)


def test_bad_step_time_fails():
    fails("step", "--t-step", "40us", "--file", CASES / "step_pulse.dat")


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

GOOD_STEP = [[0.0, 0.0], [40e-6, 0.0], [41e-6, 1.0], [42e-6, 0.0], [80e-6, 0.0]]


def step_fails(path, words=()):
    return fails("step", "--t-step", "40u", "--file", path, words=words)


@pytest.mark.parametrize("mode", ["step", "hbm"])
def test_missing_file_fails(tmp_path, mode):
    extra = ["--t-step", "40u"] if mode == "step" else []
    fails(mode, *extra, "--file", tmp_path / "none.dat", words=("cannot read",))


@pytest.mark.parametrize("mode,header", [
    ("step", ["time", "vdd"]),
    ("hbm", ["time", "gate", "vdd"]),
])
def test_missing_column_fails(tmp_path, mode, header):
    rows = [[i * 1e-6] + [0.0] * (len(header) - 1) for i in range(80)]
    extra = ["--t-step", "40u"] if mode == "step" else []
    fails(mode, *extra, "--file", table(tmp_path / "m.dat", header, rows),
          words=("no column",))


def test_header_not_starting_with_time_fails(tmp_path):
    step_fails(table(tmp_path / "h.dat", ["gate", "time"],
                     [[g, t] for t, g in GOOD_STEP]), words=("time",))


def test_no_header_fails(tmp_path):
    p = table(tmp_path / "h.dat", ["time", "gate"], GOOD_STEP)
    p.write_text("\n".join(p.read_text().splitlines()[1:]) + "\n")
    step_fails(p, words=("header",))


@pytest.mark.parametrize("bad", ["1.0e-0x", "0.5V", "--", "1,5"])
def test_garbled_number_fails(tmp_path, bad):
    rows = [list(r) for r in GOOD_STEP]
    rows[2][1] = bad
    step_fails(table(tmp_path / "g.dat", ["time", "gate"], rows), words=("parse",))


def test_missing_field_fails(tmp_path):
    p = table(tmp_path / "f.dat", ["time", "gate"], GOOD_STEP)
    lines = p.read_text().splitlines()
    lines[3] = lines[3].split()[0]
    p.write_text("\n".join(lines) + "\n")
    step_fails(p, words=("fields",))


@pytest.mark.parametrize("t3", [40.5e-6, 41e-6])   # going back, standing still
def test_time_not_increasing_fails(tmp_path, t3):
    rows = [list(r) for r in GOOD_STEP]
    rows[3][0] = t3                                   # the row before is at 41 us
    step_fails(table(tmp_path / "t.dat", ["time", "gate"], rows), words=("not increasing",))


@pytest.mark.parametrize("bad", ["nan", "-nan", "inf"])
@pytest.mark.parametrize("col", [0, 1])
def test_nan_fails(tmp_path, bad, col):
    rows = [list(r) for r in GOOD_STEP]
    rows[2][col] = bad
    step_fails(table(tmp_path / "n.dat", ["time", "gate"], rows), words=("NaN",))


def test_nan_in_an_unused_column_fails(tmp_path):
    rows = [r + [0.0] for r in GOOD_STEP]
    rows[1][2] = "nan"
    step_fails(table(tmp_path / "n.dat", ["time", "gate", "vdd"], rows), words=("NaN",))


@pytest.mark.parametrize("nrows", [0, 1])
def test_fewer_than_two_rows_fails(tmp_path, nrows):
    step_fails(table(tmp_path / "r.dat", ["time", "gate"], GOOD_STEP[:nrows]),
               words=("fewer than 2",))


def test_empty_file_fails(tmp_path):
    p = tmp_path / "e.dat"
    p.write_text("\n")
    step_fails(p, words=("empty",))


@pytest.mark.parametrize("mode", ["hbm"])
def test_bad_table_fails_in_other_modes(tmp_path, mode):
    header = ["time", "rail", "gate"] if mode == "hbm" else ["time", "id", "trig", "gate"]
    rows = [[0.0] + [0.0] * (len(header) - 1), [1e-6] + ["nan"] * (len(header) - 1)]
    fails(mode, "--file", table(tmp_path / "b.dat", header, rows), words=("NaN",))


# ------------------------------------------- step on an ngspice forced pulse ----

TAU = 1e3 * 1e-12   # Rs * Cg in forced_pulse.sp
TR = 10e-9          # linear edges of the PWL source
LEVEL = 0.1


def fall_crossing(v, level=LEVEL, tau=TAU, tr=TR):
    """Time after the start of a falling ramp (v -> 0 in tr, from a settled v)
    at which the RC-filtered gate falls through level.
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


def test_fall_crossing_formula():
    # about 9/10 of the edge plus the RC delay tau: just under 10 ns
    assert close(fall_crossing(1.0), 9e-9 + TAU, 0.01e-9)


@pytest.fixture(scope="module")
def forced_pulse_tables(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    out = tmp_path_factory.mktemp("forced_pulse")
    p = subprocess.run([ngspice, "-b", str(CASES / "forced_pulse.sp")], cwd=out,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    for name in ("flat", "pulse", "refire"):
        assert (out / (name + ".dat")).is_file(), p.stdout + p.stderr
    return out


def forced(tables, name):
    return figures("step", "--t-step", "40u", "--file", tables / (name + ".dat"))


def test_forced_pulse_never_crossing(forced_pulse_tables):
    f = forced(forced_pulse_tables, "flat")
    assert f["release_us"] == 0.0
    assert close(f["g_max_v"], 0.05, 1e-4)


def test_forced_pulse_release(forced_pulse_tables):
    # falling edge starts 2 + 3 us after the step
    expect = (5e-6 + fall_crossing(1.0)) * 1e6
    f = forced(forced_pulse_tables, "pulse")
    assert close(f["release_us"], expect, 1e-3)      # 1 ns: a tenth of the edge delay
    assert close(f["g_max_v"], 1.0, 1e-3)


def test_forced_pulse_refire_release(forced_pulse_tables):
    # the re-fire's falling edge starts 12 + 1 us after the step
    expect = (13e-6 + fall_crossing(1.0)) * 1e6
    f = forced(forced_pulse_tables, "refire")
    assert close(f["release_us"], expect, 1e-3)
    assert close(f["g_max_v"], 1.0, 1e-3)
