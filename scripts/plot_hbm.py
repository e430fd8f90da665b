#!/usr/bin/env python3
"""The HBM waveforms for the datasheet: the rail and the BigFET's gate against time, two corners.

    python3 scripts/plot_hbm.py A.dat B.dat OUT.png [--run "COMMAND"]

A.dat and B.dat are the tables that benches/hbm.sp writes with ngspice `wrdata` (`set
wr_singlescale`, `set wr_vecnames`: a header line `time rail gate`, then rows of numbers), as
signoff leaves them in build/signoff/lois.sim.hbm/spec/hbm/CORNER/hbm.dat; each is labelled with
its folder's name (the corner). The PNG (800 x 500 px, 100 dpi) has two panels: the first 20 ns
(the zap's edge and the turn-on) on a linear axis, and the whole 10 us run on a log time axis (the
hold and the release). Its bottom line names the run that made the tables (--run).
A missing or garbled file (no header, a missing column, text in a number column, a row of the wrong
length, NaN, time not increasing, fewer than 2 rows) is a message on stderr and exit status 1; no
PNG is written then. `make plots-hbm` (scripts/plot_hbm.tcl) runs the bench and then this script,
which writes doc/plots/hbm_waves.png.
"""
import argparse
import math
import os
import sys

RUN = "signoff sim signoff/lois.toml hbm --corner tt,ss_hot --samples 0"
COLOURS = ["k", "tab:red"]
EDGE_NS = 20.0      # the first panel: the zap's 10 ns edge and the turn-on
LIMIT_V = 3.3       # hbm_peak's limit on the rail


class TableError(Exception):
    pass


def read_table(path):
    """{'time': [...], 'rail': [...], 'gate': [...]} from a wrdata table; TableError if it is not one."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise TableError("cannot read %s: %s" % (path, e.strerror))
    if not lines:
        raise TableError("%s: empty file" % path)
    header = lines[0].split()
    for name in ("time", "rail", "gate"):
        if name not in header:
            raise TableError("%s: no column %r in the header %r" % (path, name, lines[0].strip()))
    cols = {name: [] for name in header}
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError("%s:%d: %d fields, the header has %d" % (path, n, len(fields), len(header)))
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise TableError("%s:%d: not a number in %r" % (path, n, line.strip()))
        if not all(math.isfinite(x) for x in row):
            raise TableError("%s:%d: NaN or infinite value" % (path, n))
        if cols["time"] and row[header.index("time")] <= cols["time"][-1]:
            raise TableError("%s:%d: time not increasing" % (path, n))
        for name, x in zip(header, row):
            cols[name].append(x)
    if len(cols["time"]) < 2:
        raise TableError("%s: fewer than 2 rows" % path)
    return {name: cols[name] for name in ("time", "rail", "gate")}


def label(path):
    """The corner: the name of the table's folder (…/hbm/CORNER/hbm.dat)."""
    return os.path.basename(os.path.dirname(os.path.abspath(path))) or path


def plot(tables, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.0, 5.0), dpi=100)
    for (name, t), colour in zip(tables, COLOURS):
        ns = [x * 1e9 for x in t["time"]]
        # up to the first sample past the panel's end, so that the lines reach its edge
        edge = [i for i, x in enumerate(ns) if i == 0 or ns[i - 1] < EDGE_NS]
        ax1.plot([ns[i] for i in edge], [t["rail"][i] for i in edge], color=colour, lw=1.3,
                 label="%s rail" % name)
        ax1.plot([ns[i] for i in edge], [t["gate"][i] for i in edge], color=colour, lw=1.1,
                 ls="--", label="%s gate" % name)
        pos = [i for i, x in enumerate(ns) if x > 0]   # a log axis has no t = 0
        ax2.plot([ns[i] for i in pos], [t["rail"][i] for i in pos], color=colour, lw=1.3,
                 label="%s rail" % name)
        ax2.plot([ns[i] for i in pos], [t["gate"][i] for i in pos], color=colour, lw=1.1,
                 ls="--", label="%s gate" % name)
    for ax in (ax1, ax2):
        ax.axhline(LIMIT_V, color="0.5", lw=0.8, ls=":", label="rail limit %.1f V" % LIMIT_V)
        ax.set_ylim(0, LIMIT_V + 0.3)
        ax.set_ylabel("voltage (V)")
        ax.grid(True, lw=0.3)
    ax1.set_xlim(0, EDGE_NS)
    ax1.set_xlabel("time (ns)")
    ax1.set_title("first %.0f ns: edge and turn-on" % EDGE_NS, fontsize=9)
    ax1.legend(fontsize=7, loc="lower right")
    ax2.set_xscale("log")
    ax2.set_xlabel("time (ns, log)")
    ax2.set_title("whole run: hold and release", fontsize=9)
    fig.suptitle("2 kV HBM into the unpowered rail: rail and BigFET gate (V)\n"
                 "on transistors with the leaves extracted", fontsize=10)
    fig.text(0.01, 0.01, "Run: " + run, fontsize=7, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description="HBM rail and gate against time, two corners.")
    p.add_argument("first", help="hbm.dat of the first corner (drawn in black)")
    p.add_argument("second", help="hbm.dat of the second corner (drawn in red)")
    p.add_argument("out", help="the PNG to write")
    p.add_argument("--run", default=RUN, help="the command that made the tables, for the caption")
    args = p.parse_args(argv)
    try:
        tables = [(label(path), read_table(path)) for path in (args.first, args.second)]
    except TableError as e:
        print("plot_hbm.py: %s" % e, file=sys.stderr)
        return 1
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plot_hbm.py: matplotlib is not installed for " + sys.executable, file=sys.stderr)
        return 1
    out_dir = os.path.dirname(args.out)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    plot(tables, args.out, args.run)
    print("plot_hbm.py: wrote %s (%s, %s)" % (args.out, tables[0][0], tables[1][0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
