#!/usr/bin/env python3
"""Plots of the records (run by scripts/records.tcl, `make records-model`).

    plot_records.py MODEL_HBM.csv TRANSISTOR_HBM.csv MODEL_POR.csv TRANSISTOR_POR.csv OUTDIR

Draws OUTDIR/hbm_kv.png (peak rail voltage against the zap's charge voltage: the model's sweep as
lines, the transistor points as markers, every corner, with the 3.3 V limit) and
OUTDIR/por_rise.png (the BigFET's peak drain current against the power-on rise time, log-log, the
same way, with the 100 uA limit). Every CSV has a comment line on top naming its generator, then a
header. A missing file, a missing column or a cell that is not a number fails (exit 1) and no
plot is written, except that a transistor point written "failed" (its run gave no figures) is
left off the plot and named under it.
"""

import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLOURS = dict(tt="black", ss_hot="tab:red", ss_cold="tab:blue", ff_hot="tab:orange", ff_cold="tab:cyan")


class RecordError(Exception):
    pass


def text_rows(path):
    """Rows of a record CSV (comment lines passed over) as dicts of text; a missing file or no rows
    fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def read(path, columns, may_fail=()):
    """Rows of a record CSV as dicts of floats (corner kept as text); a cell "failed" in a column
    of may_fail is read as None."""
    rows = text_rows(path)
    out = []
    for n, row in enumerate(rows, start=2):
        item = {}
        for col in ["corner", *columns]:
            if col not in row or row[col] is None:
                raise RecordError(f"{path}: no column {col}")
            if col == "corner":
                item[col] = row[col]
                continue
            if col in may_fail and row[col] == "failed":
                item[col] = None
                continue
            try:
                item[col] = float(row[col])
            except ValueError:
                raise RecordError(f"{path}: row {n}: {col} = {row[col]!r} is not a number")
        out.append(item)
    return out


def series(rows, corner, x, y):
    pts = sorted((r[x], r[y]) for r in rows if r["corner"] == corner and r[y] is not None)
    return [p[0] for p in pts], [p[1] for p in pts]


def main(argv):
    if len(argv) != 6:
        raise RecordError(__doc__.strip().splitlines()[2].strip())
    model_hbm = read(argv[1], ["kv", "peak_v"])
    tr_hbm = read(argv[2], ["kv", "peak_v"], may_fail=("peak_v",))
    model_por = read(argv[3], ["ramp_us", "id_peak_ua"])
    tr_por = read(argv[4], ["ramp_us", "id_peak_ua"], may_fail=("id_peak_ua",))
    outdir = Path(argv[5])
    if not outdir.is_dir():
        raise RecordError(f"{outdir}: no such folder")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def figure(model, tr, x, y, log, limit, limit_text, xlabel, ylabel, title, source, name, unit):
        failed = [r for r in tr if r[y] is None]
        if failed:
            source += "; transistor runs failed, not drawn: " + ", ".join(
                f"{r['corner']} {r[x]:g} {unit}" for r in failed)
        ok = [r for r in tr if r[y] is not None]
        fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
        for c in CORNERS:
            xs, ys = series(model, c, x, y)
            ax.plot(xs, ys, "-", color=COLOURS[c], label=f"{c} model")
            xs, ys = series(tr, c, x, y)
            ax.plot(xs, ys, "o", color=COLOURS[c], mfc="none", label=f"{c} transistors")
        if log:
            ax.set_xscale("log")
            ax.set_yscale("log")
        ax.axhline(limit, color="grey", ls="--", lw=1)
        ax.text(1.05 * min(r[x] for r in ok + model), limit * (1.15 if log else 1.01), limit_text, color="grey")
        ax.set_xlabel(xlabel)
        ax.set_ylabel(ylabel)
        ax.set_title(title, fontsize=10)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7, ncol=2)
        fig.text(0.01, 0.01, source, fontsize=7, color="grey")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(outdir / name)
        plt.close(fig)

    figure(model_hbm, tr_hbm, "kv", "peak_v", False, 3.3, "3.3 V", "HBM charge voltage (kV)",
           "peak rail voltage (V)", "HBM peak rail: model (lines) and extracted transistors (circles)",
           "make records-model: doc/records/model_hbm.csv, doc/records/hbm_transistors.csv", "hbm_kv.png", "kV")
    figure(model_por, tr_por, "ramp_us", "id_peak_ua", True, 100.0, "100 uA",
           "power-on rise time to 1.32 V (us)", "peak BigFET drain current (uA)",
           "Power-on: model (lines) and extracted transistors (circles)",
           "make records-model: doc/records/model_por.csv; make por-sweep: doc/records/por_transistors.csv",
           "por_rise.png", "us")
    print(f"plot_records.py: wrote {outdir / 'hbm_kv.png'} and {outdir / 'por_rise.png'}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as e:
        print(f"plot_records.py: {e}", file=sys.stderr)
        sys.exit(1)
