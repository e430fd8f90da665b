#!/usr/bin/env python3
"""The glitch sweep's plot (run by scripts/glitch_sweep.tcl, `make glitch-sweep`).

    plot_glitch.py OUT.png glitch_LABEL.csv [glitch_LABEL2.csv ...]

Draws the rail's lowest value (rail_min_v) against the glitch's height (glitch_v), a line a
corner, a panel a record in the order given (the label is the file's name without glitch_ and
.csv), with the 1.08 V line under which a point fails. 800 x 500 px. Each CSV is one that
glitch_sweep.tcl writes: a comment line, then a header with corner, glitch_v and rail_min_v; a
point whose run gave no figures reads "failed" and is left out of its line, and the panel's title
counts them. A missing file, a name not glitch_LABEL.csv, a missing column, an unknown corner or a
cell that is neither a number nor "failed" fails (exit 1) and no plot is written.
"""

import math
import re
import sys
from pathlib import Path

# the corners in the colours of the other records' plots
sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_records import COLOURS, CORNERS, RecordError, text_rows  # noqa: E402

RAIL_MIN_V = 1.08   # the specification's lowest supply: a glitch may not take the rail under it


def label(path):
    m = re.fullmatch(r"glitch_(\w+)\.csv", Path(path).name)
    if not m:
        raise RecordError(f"{path}: not a glitch_LABEL.csv")
    return m.group(1)


def read(path):
    """{corner: [(glitch_v, rail_min_v), ...] by height} and the number of failed points."""
    label(path)
    rows = text_rows(path)
    series = {}
    failed = 0
    for n, row in enumerate(rows, start=2):
        for col in ("corner", "glitch_v", "rail_min_v"):
            if row.get(col) is None:
                raise RecordError(f"{path}: no column {col}")
        if row["corner"] not in CORNERS:
            raise RecordError(f"{path}: row {n}: corner {row['corner']!r}")
        try:
            x = float(row["glitch_v"])
            y = None if row["rail_min_v"] == "failed" else float(row["rail_min_v"])
        except ValueError:
            raise RecordError(f"{path}: row {n}: {row['glitch_v']!r}, {row['rail_min_v']!r}: not a number")
        if not math.isfinite(x) or (y is not None and not math.isfinite(y)):
            raise RecordError(f"{path}: row {n}: not a finite number")
        if y is None:
            failed += 1
            continue
        series.setdefault(row["corner"], []).append((x, y))
    return {c: sorted(pts) for c, pts in series.items()}, failed


def main(argv):
    """Reads every record, then draws; 0, or 1 with a message and no PNG."""
    try:
        if len(argv) < 3:
            raise RecordError(__doc__.strip().splitlines()[2].strip())
        out = Path(argv[1])
        records = [(label(p), *read(p)) for p in argv[2:]]
        if not out.parent.is_dir():
            raise RecordError(f"{out.parent}: no such folder")
    except RecordError as e:
        print(f"plot_glitch.py: {e}", file=sys.stderr)
        return 1
    draw(out, records, [f"doc/records/{Path(p).name}" for p in argv[2:]])
    print(f"plot_glitch.py: wrote {out} ({', '.join(r[0] for r in records)})")
    return 0


def draw(out, records, sources):
    """records: (label, series, failed) a panel, left to right."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(records), figsize=(8, 5), dpi=100, sharey=True, squeeze=False)
    for ax, (name, series, failed) in zip(axes[0], records):
        for c in CORNERS:
            if c in series:
                xs, ys = zip(*series[c])
                ax.plot(xs, ys, "o-", ms=3, color=COLOURS[c], label=c)
        ax.axhline(RAIL_MIN_V, color="grey", ls="--", lw=1)
        ax.text(0.02, RAIL_MIN_V, f" {RAIL_MIN_V} V", color="grey", va="bottom",
                transform=ax.get_yaxis_transform())
        title = name if not failed else f"{name} ({failed} runs gave no figures)"
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("glitch height above 1.32 V (V)")
        ax.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("rail's lowest value (V)")
    axes[0][0].legend(fontsize=7)
    fig.suptitle("Supply glitch (100 ns, 1 ns edges) on the rail at 1.32 V: extracted transistors", fontsize=10)
    fig.text(0.01, 0.01, "make glitch-sweep: " + ", ".join(sources), fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
