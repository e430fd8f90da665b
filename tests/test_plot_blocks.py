"""Tests of scripts/plot_blocks.py's reading of the block benches' tables.

The plots themselves (matplotlib) are not drawn here: these tests cover the table reader, its
refusals of bad input, and the choice of the newest table of each corner, which the plots use.
The tables are written by the tests in the layout of ngspice's wrdata with wr_vecnames.
"""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_blocks", ROOT / "scripts" / "plot_blocks.py")
plot_blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_blocks)

TABLE = (" rail              trip              frac             \n"
         " 5.0000000000e-01 -1.0000000000e+00 -1.0000000000e+00 \n"
         " 1.2000000000e+00  5.9042000000e-01  4.9201666667e-01 \n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_read_table_known_answer(tmp_path):
    t = plot_blocks.read_table(write(tmp_path / "invtrip.dat", TABLE))
    assert list(t) == ["rail", "trip", "frac"]
    assert t["rail"] == [0.5, 1.2]
    assert t["trip"] == [-1.0, pytest.approx(0.59042, rel=1e-9)]  # the sign of "no trip" is kept
    assert t["frac"][1] == pytest.approx(0.4920167, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",                                                     # empty file
    " rail trip frac \n",                                   # header, no rows
    " rail trip frac \n 0.5 -1.0 \n",                       # a missing column
    " rail trip frac \n 0.5 -1.0 -1.0 7.0 \n",              # one column too many
    " rail trip frac \n 0.5 nan? -1.0 \n",                  # not a number
])
def test_read_table_refuses_bad_input(tmp_path, text):
    with pytest.raises(SystemExit) as e:
        plot_blocks.read_table(write(tmp_path / "bad.dat", text))
    assert e.value.code not in (0, None)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_blocks.read_table(tmp_path / "none.dat")


def corner_table(root, run, corner, trip, mtime):
    path = write(root / run / "spec" / "invtrip" / corner / "invtrip.dat",
                 " rail trip frac \n 1.2 %g %g \n" % (trip, trip / 1.2))
    os.utime(path, (mtime, mtime))
    return path


@pytest.mark.parametrize("older,newer", [(0.50, 0.60), (0.60, 0.50)])
def test_tables_take_the_newest_run_of_each_corner(tmp_path, older, newer):
    corner_table(tmp_path, "run_a", "tt", older, 1000)
    corner_table(tmp_path, "run_b", "tt", newer, 2000)
    corner_table(tmp_path, "run_b", "ss_cold", 0.49, 2000)
    corner_table(tmp_path, "run_b", "sample_3", 0.10, 3000)   # not a corner: not plotted
    got = plot_blocks.tables("invtrip", root=str(tmp_path))
    assert list(got) == ["tt", "ss_cold"]                      # in the order of CORNERS
    assert got["tt"]["trip"] == [pytest.approx(newer)]


def test_tables_none_found_is_empty(tmp_path):
    # main() then writes no plot and exits 1 (not run here: it needs matplotlib)
    assert plot_blocks.tables("invtrip", root=str(tmp_path)) == {}
