#!/usr/bin/env python3
"""The clamp's simulated TLP curve: one pulse's window averages, and the records of a sweep.

    tlp.py window [--file TABLE]
    tlp.py record LOG --levels 6,10,... --corners tt,... --cmd "..." --csv CSV --md MD --png PNG

window: the post of bench tlp (benches/tlp.sp). Reads the wrdata table that the deck writes
  ($SIGNOFF_DIR/tlp.dat unless --file: time, src, v_pin, i_pin, i_d). The pulse is found on src, the
  source's open-circuit voltage: from its rising to its falling crossing of half its peak (100 ns
  in the deck). v_pin, i_pin and i_d are averaged over 70 to 90 % of that pulse, measured from the
  rising crossing, as the time average of the piecewise-linear waveform; peak_v is v_pin's largest
  value over the run. Prints v_avg_v, i_avg_a, id_avg_a and peak_v as `name = number` lines.
record: reads the output of `signoff sim ... tlp --at tlp_v=...` (LOG), one line
  `tlp CORNER tlp_v=X: name=value, ...` a run, and writes CSV (every level at every corner, a failed
  run as failed), MD (the same as tables, and each corner's on-resistance and rail at 1.33 A) and PNG
  (I against V, every corner). The on-resistance is the slope dV/dI of a least-squares straight
  line over the levels whose averaged current lies in FIT_A; the rail at 1.33 A is interpolated
  linearly between the two levels around it. Exits 1 when a run failed or a corner's figures are
  not known, after writing the records.

Any problem (a missing file or column, an unparsed line, no pulse or more than one, a window
outside the run, too few points for a fit, a current outside the levels) is a message on stderr and
a non-zero exit, never a zero figure.
"""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from waves import WaveError, read_table, table_path  # noqa: E402  (the wrdata reader of the hbm benches)
from plot_records import COLOURS  # noqa: E402  (the records' colour of each corner)

WINDOW = (0.7, 0.9)           # share of the pulse, from its rising half-height crossing
FIT_A = (0.5, 2.6)            # averaged current range of the on-resistance fit (A)
AT_A = 1.33                   # the 2 kV HBM peak current (A)
FIGURES = ["v_avg_v", "i_avg_a", "id_avg_a", "peak_v"]
COLUMNS = ["time", "src", "v_pin", "i_pin", "i_d"]


class TlpError(Exception):
    pass


# ---------------------------------------------------------------- one pulse ----

def crossings(t, y, level):
    """(time, +1 rising / -1 falling) of every crossing of level, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        if a < 0 <= b or a >= 0 > b:
            out.append((t[i - 1] + a / (a - b) * (t[i] - t[i - 1]), 1 if b >= 0 else -1))
    return out


def pulse(t, src):
    """(start, width) of the one pulse on src, at half its peak."""
    top = max(src)
    if not top > 0:
        raise TlpError("the source never rises above 0 V: no pulse")
    cs = crossings(t, src, top / 2)
    if len(cs) != 2 or cs[0][1] != 1 or cs[1][1] != -1:
        raise TlpError("the source crosses half its peak %d times: not one pulse" % len(cs))
    return cs[0][0], cs[1][0] - cs[0][0]


def window_mean(t, y, a, b):
    """Time average of the piecewise-linear y(t) from a to b (a < b, both inside the run)."""
    if not (t[0] <= a < b <= t[-1]):
        raise TlpError("window %g .. %g s is outside the run (%g .. %g s)" % (a, b, t[0], t[-1]))

    def at(x):
        for i in range(1, len(t)):
            if t[i] >= x:
                return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        return y[-1]

    pts = [(a, at(a))] + [(x, v) for x, v in zip(t, y) if a < x < b] + [(b, at(b))]
    area = sum((x1 - x0) * (v0 + v1) / 2 for (x0, v0), (x1, v1) in zip(pts, pts[1:]))
    return area / (b - a)


def pulse_figures(w):
    """The bench's figures from the table's columns."""
    start, width = pulse(w["time"], w["src"])
    a, b = start + WINDOW[0] * width, start + WINDOW[1] * width
    mean = {n: window_mean(w["time"], w[n], a, b) for n in ("v_pin", "i_pin", "i_d")}
    return [("v_avg_v", mean["v_pin"]), ("i_avg_a", mean["i_pin"]),
            ("id_avg_a", mean["i_d"]), ("peak_v", max(w["v_pin"]))]


# ------------------------------------------------------------ the curve ----

def fit_line(xs, ys):
    """(slope, intercept) of the least-squares line y = intercept + slope * x."""
    n = len(xs)
    if n < 3:
        raise TlpError("%d points for a straight-line fit, need at least 3" % n)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise TlpError("every point of the fit has the same current")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def on_resistance(points, lo=FIT_A[0], hi=FIT_A[1]):
    """(ohm, intercept V, points used) over the (I, V) points with lo <= I <= hi."""
    sel = [(i, v) for i, v in points if lo <= i <= hi]
    slope, v0 = fit_line([p[0] for p in sel], [p[1] for p in sel])
    return slope, v0, len(sel)


def v_at(points, current=AT_A):
    """V at the given current, linear between the two neighbouring levels. points: (I, V) in the
    order of the pulse's height; the current must rise with it."""
    for (i0, _), (i1, _) in zip(points, points[1:]):
        if not i1 > i0:
            raise TlpError("the current does not rise with the pulse's height (%g A, then %g A)"
                           % (i0, i1))
    for (i0, v0), (i1, v1) in zip(points, points[1:]):
        if i0 <= current <= i1:
            return v0 + (v1 - v0) * (current - i0) / (i1 - i0)
    if not points:
        raise TlpError("no levels to interpolate between")
    raise TlpError("%g A lies outside the levels' currents (%g .. %g A)"
                   % (current, points[0][0], points[-1][0]))


def worst(values):
    """(key, value) of the largest value of a {key: value} dict."""
    if not values:
        raise TlpError("nothing to pick a worst from")
    k = max(values, key=lambda x: values[x])
    return k, values[k]


# ------------------------------------------------------------ writers ----

def write_csv(path, generated, header, rows):
    """A record CSV: the comment line `# generated ...`, the header, then the rows."""
    with open(path, "w", newline="") as f:
        f.write("# %s\n" % generated)
        w = csv.writer(f, lineterminator="\n")
        w.writerow(header)
        for r in rows:
            if len(r) != len(header):
                raise TlpError("a row of %d cells under a header of %d" % (len(r), len(header)))
            w.writerow(r)


def md_table(header, rows, right=()):
    """A markdown table as text; the columns named in right are right-aligned."""
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("---:" if h in right else "---" for h in header) + "|"]
    for r in rows:
        if len(r) != len(header):
            raise TlpError("a row of %d cells under a header of %d" % (len(r), len(header)))
        lines.append("| " + " | ".join(str(c) for c in r) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------ records ----

def parse_log(text, corners, levels):
    """{(corner, level): {figure: float}} from signoff sim's output; a run with no line, or with a
    figure missing or not a number, is left out (the record writes it as failed)."""
    got = {}
    for line in text.splitlines():
        m = re.match(r"^tlp (\w+) tlp_v=([0-9.eE+-]+): (.*)$", line)
        if not m or m.group(1) not in corners:
            continue
        try:
            lv = float(m.group(2))
        except ValueError:
            continue
        match = [x for x in levels if abs(x - lv) <= 1e-9 * max(1.0, abs(x))]
        if not match:
            continue
        figs = {}
        for pair in m.group(3).split(","):
            p = re.match(r"^\s*(\w+)=(\S+)\s*$", pair)
            if p:
                try:
                    figs[p.group(1)] = float(p.group(2))
                except ValueError:
                    pass
        if all(n in figs and math.isfinite(figs[n]) for n in FIGURES):
            got[(m.group(1), match[0])] = {n: figs[n] for n in FIGURES}
    return got


def curve_figures(got, corner, levels):
    """(ron, v0, n_fit, v_133, text) of a corner, or None figures and the reason in text."""
    missing = [lv for lv in levels if (corner, lv) not in got]
    if missing:
        return None, None, 0, None, "not known: the run at %s V failed" % ", ".join(map("{:g}".format, missing))
    pts = [(got[(corner, lv)]["i_avg_a"], got[(corner, lv)]["v_avg_v"]) for lv in levels]
    try:
        ron, v0, n = on_resistance(pts)
        v133 = v_at(pts)
    except TlpError as e:
        return None, None, 0, None, "not known: %s" % e
    return ron, v0, n, v133, ""


def plot(path, got, corners, levels, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=90)
    for c in corners:
        pts = [(got[(c, lv)]["v_avg_v"], got[(c, lv)]["i_avg_a"]) for lv in levels if (c, lv) in got]
        if pts:
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, color=COLOURS.get(c), label=c)
    ax.axhline(AT_A, color="grey", ls="--", lw=1)
    ax.text(ax.get_xlim()[0] + 0.05, AT_A + 0.04, "1.33 A, the 2 kV HBM peak", color="grey", fontsize=8)
    ax.set_xlabel("clamp voltage, 70-90 % average (V)")
    ax.set_ylabel("clamp current, 70-90 % average (A)")
    ax.set_title("LOIS TLP, 100 ns / 10 ns edges, 50 ohm: extracted leaves, MOS channel only", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, source, fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def record(args):
    corners = args.corners
    levels = args.levels
    path = Path(args.log)
    if not path.is_file():
        raise TlpError("%s: no such file" % path)
    got = parse_log(path.read_text(), corners, levels)
    gen = "generated by scripts/tlp.py (make tlp, scripts/tlp.tcl); do not edit"
    cmd = args.cmd

    rows = []
    for c in corners:
        for lv in levels:
            f = got.get((c, lv))
            cells = ["%.6g" % f[n] for n in FIGURES] if f else ["failed"] * len(FIGURES)
            rows.append([c, "%g" % lv] + cells)
    write_csv(args.csv, "%s. %s: extracted leaves, strap resistance in series" % (gen, cmd),
              ["corner", "tlp_v"] + FIGURES, rows)

    summary, ron_of, v133_of = [], {}, {}
    for c in corners:
        ron, v0, n, v133, why = curve_figures(got, c, levels)
        if why:
            summary.append([c, why, "", "", ""])
            continue
        ron_of[c], v133_of[c] = ron, v133
        summary.append([c, "%.3f" % ron, "%.3f" % v0, str(n), "%.3f" % v133])
    lines = []
    if ron_of:
        kr, vr = worst(ron_of)
        kv, vv = worst(v133_of)
        lines.append("Highest on-resistance: %.3f ohm at %s. Highest rail at 1.33 A: %.3f V at %s."
                     % (vr, kr, vv, kv))
    failed = [r for r in rows if r[2] == "failed"]
    if failed:
        lines.append("**%d of %d runs failed** (written as failed below; the figures of their corners "
                     "are not known)." % (len(failed), len(rows)))

    table = []
    for c in corners:
        for lv in levels:
            f = got.get((c, lv))
            table.append([c, "%g" % lv] + (["%.3f" % f["v_avg_v"], "%.4f" % f["i_avg_a"], "%.4f" % f["id_avg_a"],
                                            "%.3f" % f["peak_v"]] if f else ["run failed: no figures", "", "", ""]))
    with open(args.md, "w") as f:
        f.write("# TLP curve of the clamp, simulated on transistors\n\n")
        f.write("Generated by `make tlp` (scripts/tlp.tcl, scripts/tlp.py); do not edit. Run: `%s`.\n" % cmd)
        f.write("The view is what signoff/lois.toml simulates: the whole `lois_clamp` of spice/lois_clamp.spice\n"
                "with every leaf extracted (build/merged/lois_<cell>.spice) and the ESD path's strap\n"
                "resistance in series, unpowered, en_n tied low through 10 kOhm, no mismatch.\n\n")
        f.write("The curve shows the BigFET's MOS channel only, held on by the trigger: no snapback and no\n"
                "failure current (It2), which transistor-level simulation does not model. A tester's curve\n"
                "can leave it where the drain junction breaks down or the device fails.\n\n")
        f.write("Bench tlp (benches/tlp.sp): a 100 ns pulse (at half height) with 10 ns rise and fall from a\n"
                "source of open-circuit height tlp_v behind 50 ohm, the charged-line tester's incident pulse.\n"
                "V and I are read at the clamp's pins (vdd to vss, the current into vdd) and averaged over\n"
                "70 to 90 % of the pulse (75 to 95 ns); the BigFET's drain current the same way; the peak rail\n"
                "over the whole run.\n\n")
        f.write("On-resistance: the slope dV/dI of a least-squares straight line over the levels whose\n"
                "averaged current lies in %g to %g A (V0, its intercept at 0 A). The rail at 1.33 A (the\n"
                "2 kV HBM peak current) is interpolated linearly between the two levels around it.\n\n"
                % FIT_A)
        f.write(md_table(["corner", "Ron (ohm)", "V0 (V)", "levels fitted", "rail at 1.33 A (V)"], summary,
                         right=("Ron (ohm)", "V0 (V)", "levels fitted", "rail at 1.33 A (V)")))
        f.write("\n" + "\n\n".join(lines) + ("\n\n" if lines else "\n"))
        f.write("Every level at every corner (the same in doc/records/tlp.csv); plot: doc/plots/tlp.png.\n\n")
        f.write(md_table(["corner", "tlp_v (V)", "V (V)", "I (A)", "BigFET I (A)", "peak rail (V)"], table,
                         right=("tlp_v (V)", "V (V)", "I (A)", "BigFET I (A)", "peak rail (V)")))
    if got:
        plot(args.png, got, corners, levels, "make tlp: doc/records/tlp.csv, bench tlp at every corner, "
             "extracted leaves with the strap resistance in series")
    print("tlp.py: wrote %s, %s%s" % (args.csv, args.md, ", " + args.png if got else " (no plot: no figures)"))
    for r in summary:
        print("tlp.py: %s: " % r[0] + ("Ron %s ohm, rail at 1.33 A %s V" % (r[1], r[4]) if r[2] else r[1]))
    unknown = [c for c in corners if c not in ron_of]
    if failed or unknown:
        raise TlpError("; ".join(x for x in [
            "%d of %d runs gave no figures" % (len(failed), len(rows)) if failed else "",
            "figures not known at %s" % ", ".join(unknown) if unknown else ""] if x))
    return []


def mode_window(args):
    return pulse_figures(read_table(args.path, COLUMNS))


def numbers(text):
    try:
        out = [float(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError("not a list of numbers: %r" % text)
    if not out or not all(math.isfinite(x) for x in out) or out != sorted(set(out)):
        raise argparse.ArgumentTypeError("levels must rise: %r" % text)
    return out


def parse_args(argv):
    p = argparse.ArgumentParser(description="TLP window averages and records.")
    sub = p.add_subparsers(dest="mode", required=True)
    w = sub.add_parser("window", help="post of bench tlp")
    w.add_argument("--file", help="table to read (default $SIGNOFF_DIR/tlp.dat)")
    r = sub.add_parser("record", help="records of a sweep")
    r.add_argument("log")
    r.add_argument("--levels", type=numbers, required=True)
    r.add_argument("--corners", type=lambda s: s.split(","), required=True)
    r.add_argument("--cmd", required=True)
    r.add_argument("--csv", required=True)
    r.add_argument("--md", required=True)
    r.add_argument("--png", required=True)
    args = p.parse_args(argv)
    if args.mode == "window":
        args.path = table_path(p, args.file, "tlp.dat")
    return args


def main(argv=None):
    args = parse_args(argv)
    try:
        figures = {"window": mode_window, "record": record}[args.mode](args)
    except (TlpError, WaveError) as e:
        print("tlp.py %s: %s" % (args.mode, e), file=sys.stderr)
        return 1
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
