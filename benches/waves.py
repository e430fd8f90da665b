#!/usr/bin/env python3
"""Figures of the clamp under a zap that need more than one ngspice measure.

The clamp must hold a zap in one conduction interval, with no release and re-fire, and the rail
must not rise again once it lets go. The first interval, the number of intervals and the rail's
peak after the release are read from the waveform table that the hbm benches write with ngspice
`wrdata` (`set wr_singlescale`,
`set wr_vecnames`: one header line of vector names, `time` first, then rows of numbers), and
printed as `name = number` lines. Any problem (missing file or column, unparsed line, fewer than
2 rows, time not increasing, NaN, a release outside the run) is a message on stderr and a non-zero
exit, never a zero figure.

Mode:
  hbm   columns time, rail, gate. The zap starts at t = 0, or at --start when the rail has
        been powered up first (hbmpwr): the samples before it are left out and every time
        is counted from it.
        on_ns: length of the first interval with gate >= --level. It is the
          first pulse only: a re-fire does not lengthen the protection of the
          zap, it is a separate event counted in `pulses`.
        release_us: end of that first interval. pulses: number of intervals.
        peak_after_v: max rail at or after the release (what the core sees
          once the clamp lets go).

Crossing times are linearly interpolated between samples.
"""
import argparse
import math
import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class WaveError(Exception):
    pass


def spice_number(text):
    """'40u' -> 4e-05, '10n' -> 1e-08, '3e-5' -> 3e-05."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?",
                     text.strip().lower())
    if not m:
        raise argparse.ArgumentTypeError("not a number: %r" % text)
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def read_table(path, names):
    """Return {name: [values]} for the named columns of a wrdata table."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise WaveError("cannot read %s: %s" % (path, e.strerror))
    if not lines:
        raise WaveError("%s: empty file" % path)
    header = lines[0].split()
    if header[0] != "time":
        raise WaveError("%s: header must start with 'time', got %r" % (path, header[0]))
    for name in names:
        if name not in header:
            raise WaveError("%s: no column %r (has %s)" % (path, name, " ".join(header)))
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError("%s:%d: %d fields, header has %d" % (path, n, len(fields), len(header)))
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise WaveError("%s:%d: cannot parse %r" % (path, n, line.strip()))
        if not all(math.isfinite(x) for x in row):
            raise WaveError("%s:%d: NaN or infinite value" % (path, n))
        if rows and row[0] <= rows[-1][0]:
            raise WaveError("%s:%d: time not increasing" % (path, n))
        rows.append(row)
    if len(rows) < 2:
        raise WaveError("%s: fewer than 2 rows" % path)
    return {name: [r[header.index(name)] for r in rows] for name in names}


def cross(t0, y0, t1, y1, level):
    """Time where the segment (t0, y0)-(t1, y1) passes through level."""
    return t0 + (y0 - level) / (y0 - y1) * (t1 - t0)


def value_at(t, y, when):
    """y at time `when`, interpolated; `when` must lie inside the run."""
    for i in range(1, len(t)):
        if t[i] >= when:
            return y[i - 1] + (y[i] - y[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    raise WaveError("time %g is outside the run" % when)


def from_time(t, y, when):
    """Samples at or after `when`, starting with the interpolated value at it."""
    if not t[0] <= when <= t[-1]:
        raise WaveError("time %g is outside the run (%g .. %g)" % (when, t[0], t[-1]))
    tt = [when] + [x for x in t if x > when]
    yy = [value_at(t, y, when)] + [v for x, v in zip(t, y) if x > when]
    return tt, yy


def on_intervals(t, y, level):
    """Maximal (start, end) intervals where y >= level."""
    spans, start = [], None
    for i in range(len(t)):
        if y[i] >= level and start is None:
            start = t[0] if i == 0 else cross(t[i - 1], y[i - 1], t[i], y[i], level)
        elif y[i] < level and start is not None:
            spans.append((start, cross(t[i - 1], y[i - 1], t[i], y[i], level)))
            start = None
    if start is not None:
        raise WaveError("gate still at or above %g V at the end of the run" % level)
    return spans


def mode_hbm(args):
    w = read_table(args.path, ["time", "rail", "gate"])
    t, rail, g = w["time"], w["rail"], w["gate"]
    if args.start:
        t, rail = from_time(t, rail, args.start)
        g = from_time(w["time"], g, args.start)[1]
        t = [x - args.start for x in t]
    try:
        spans = on_intervals(t, g, args.level)
    except WaveError:
        raise WaveError("clamp still on at the end of the run (gate >= %g V)" % args.level)
    if spans:
        on, release = spans[0][1] - spans[0][0], spans[0][1]
        peak = max(from_time(t, rail, release)[1])
    else:
        on, release, peak = 0.0, 0.0, max(rail)
    return [("on_ns", on * 1e9), ("release_us", release * 1e6),
            ("pulses", len(spans)), ("peak_after_v", peak)]


def parse_args(argv):
    p = argparse.ArgumentParser(description="Figures from ngspice wrdata tables.")
    sub = p.add_subparsers(dest="mode", required=True)
    hbm = sub.add_parser("hbm", help="on-time and rail after an HBM zap")
    hbm.add_argument("--level", type=spice_number, default=0.5)
    hbm.add_argument("--start", type=spice_number, default=0.0,
                     help="the zap's start (default 0): earlier samples are left out")
    for s in sub.choices.values():
        s.add_argument("--file", help="table to read (default $SIGNOFF_DIR/MODE.dat)")
    args = p.parse_args(argv)
    args.path = table_path(p, args.file, args.mode + ".dat")
    return args


def table_path(parser, given, name):
    """The table a post reads: the one given, else NAME in $SIGNOFF_DIR (the run's folder)."""
    if given:
        return given
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    parser.error("no --file and SIGNOFF_DIR is not set")


def main(argv=None):
    args = parse_args(argv)
    try:
        figures = {"hbm": mode_hbm}[args.mode](args)
    except WaveError as e:
        print("waves.py %s: %s" % (args.mode, e), file=sys.stderr)
        return 1
    for name, value in figures:
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
