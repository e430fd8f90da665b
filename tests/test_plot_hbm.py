"""Tests of scripts/plot_hbm.py, the HBM waveform plot of `make plots-hbm`.

A small table in the layout of ngspice's wrdata with wr_vecnames (as benches/hbm.sp writes it) is
made up in a temporary folder: two corners of it plot into an 800 x 500 PNG; a missing table and a
garbled one (text in a number column) stop the script with a message and a non-zero status, and
leave no PNG.
"""
import importlib.util
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_hbm", ROOT / "scripts" / "plot_hbm.py")
plot_hbm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_hbm)

HEADER = " time              rail              gate             \n"


def table(peak):
    """A zap's shape: the rail up to `peak` in 10 ns, held by the gate, then both decaying."""
    rows = []
    for t_ns, rail, gate in [(0.1, 0.01, 0.0), (2, 0.8 * peak, 0.5 * peak), (10, peak, 0.97 * peak),
                             (25, 0.98 * peak, 0.95 * peak), (100, 1.5, 1.45), (1000, 0.7, 0.6),
                             (10000, 0.52, 0.04)]:
        rows.append(" %.10e  %.10e  %.10e \n" % (t_ns * 1e-9, rail, gate))
    return HEADER + "".join(rows)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def png_size(path):
    head = Path(path).read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_two_corners_plot(tmp_path, capsys):
    a = write(tmp_path / "tt" / "hbm.dat", table(2.05))
    b = write(tmp_path / "ss_hot" / "hbm.dat", table(2.38))
    out = tmp_path / "plots" / "hbm_waves.png"
    assert plot_hbm.main([str(a), str(b), str(out), "--run", "made-up tables"]) == 0
    assert png_size(out) == (800, 500)
    assert "(tt, ss_hot)" in capsys.readouterr().out


def test_read_table_known_answer(tmp_path):
    t = plot_hbm.read_table(write(tmp_path / "tt" / "hbm.dat", table(2.0)))
    assert list(t) == ["time", "rail", "gate"]
    assert t["time"][2] == pytest.approx(10e-9)
    assert t["rail"][2] == pytest.approx(2.0)
    assert plot_hbm.label(tmp_path / "tt" / "hbm.dat") == "tt"


def test_missing_file_fails(tmp_path, capsys):
    a = write(tmp_path / "tt" / "hbm.dat", table(2.0))
    out = tmp_path / "out.png"
    assert plot_hbm.main([str(a), str(tmp_path / "ss_hot" / "hbm.dat"), str(out)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text", [
    HEADER + " 1.0e-10  1.0e-02  abc \n 2.0e-10  2.0e-02  1.0e-03 \n",   # text in a number column
    HEADER + " 1.0e-10  1.0e-02 \n 2.0e-10  2.0e-02  1.0e-03 \n",        # a short row
    " time rail \n 1.0e-10 1.0e-02 \n 2.0e-10 2.0e-02 \n",               # no gate column
    HEADER + " 2.0e-10  1.0e-02  0 \n 1.0e-10  2.0e-02  0 \n",           # time going back
    HEADER + " 1.0e-10  1.0e-02  0 \n",                                  # one row
    "",                                                                  # empty
])
def test_garbled_file_fails(tmp_path, capsys, text):
    a = write(tmp_path / "tt" / "hbm.dat", table(2.0))
    b = write(tmp_path / "ss_hot" / "hbm.dat", text)
    out = tmp_path / "out.png"
    assert plot_hbm.main([str(a), str(b), str(out)]) == 1
    assert "plot_hbm.py: " in capsys.readouterr().err
    assert not out.exists()


def test_garbled_file_fails_from_the_command_line(tmp_path):
    import subprocess
    import sys
    a = write(tmp_path / "tt" / "hbm.dat", table(2.0))
    b = write(tmp_path / "ss_hot" / "hbm.dat", HEADER + " 1.0e-10  oops  0 \n 2.0e-10  0.1  0 \n")
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_hbm.py"), str(a), str(b),
                        str(tmp_path / "out.png")], capture_output=True, text=True)
    assert r.returncode != 0
    assert "not a number" in r.stderr
