"""scripts/plot_records.py: small made-up records draw both plots; a missing file, a missing
column and a cell that is not a number fail with no plot written."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_records.py"


def write(path, header, rows):
    path.write_text("# made up for a test\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def cases(tmp_path):
    mh = write(tmp_path / "mh.csv", "corner,kv,peak_v", ["tt,0.5,1.7", "tt,2,2.1", "ss_hot,2,2.4"])
    th = write(tmp_path / "th.csv", "corner,kv,peak_v", ["tt,2,2.05", "ss_hot,2,2.38"])
    mp = write(tmp_path / "mp.csv", "corner,ramp_us,id_peak_ua", ["tt,1,17", "tt,10,0.9", "ff_hot,10,16"])
    tp = write(tmp_path / "tp.csv", "corner,ramp_us,id_peak_ua", ["tt,1,17.2", "ff_hot,10,15.6"])
    out = tmp_path / "out"
    out.mkdir()
    return [str(mh), str(th), str(mp), str(tp), str(out)], out


def run(args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def fresh_cases(tmp_path, name):
    """cases() in a folder of its own under tmp_path."""
    (tmp_path / name).mkdir()
    return cases(tmp_path / name)


def test_draws_both(tmp_path):
    args, out = cases(tmp_path)
    r = run(args)
    assert r.returncode == 0, r.stderr
    assert (out / "hbm_kv.png").stat().st_size > 1000
    assert (out / "por_rise.png").stat().st_size > 1000


def test_missing_file_fails(tmp_path):
    args, out = cases(tmp_path)
    args[1] = str(tmp_path / "none.csv")
    r = run(args)
    assert r.returncode == 1 and "no such file" in r.stderr
    assert not (out / "hbm_kv.png").exists()


def test_garbled_cell_and_missing_column_fail(tmp_path):
    args, out = cases(tmp_path)
    write(Path(args[2]), "corner,ramp_us,id_peak_ua", ["tt,1,x"])
    r = run(args)
    assert r.returncode == 1 and "not a number" in r.stderr
    args, out = fresh_cases(tmp_path, "b")
    write(Path(args[0]), "corner,kv", ["tt,2"])
    r = run(args)
    assert r.returncode == 1 and "no column peak_v" in r.stderr
    assert not (out / "por_rise.png").exists()


def test_failed_transistor_point_left_off(tmp_path):
    """A transistor point written "failed" is left off and the plots are still drawn; "failed" in
    the model's record, or in a transistor record's x column, is a garbled cell and fails."""
    args, out = cases(tmp_path)
    write(Path(args[1]), "corner,kv,peak_v", ["tt,2,failed", "ss_hot,2,2.38"])
    r = run(args)
    assert r.returncode == 0, r.stderr
    assert (out / "hbm_kv.png").stat().st_size > 1000
    write(Path(args[0]), "corner,kv,peak_v", ["tt,2,failed"])
    r = run(args)
    assert r.returncode == 1 and "'failed' is not a number" in r.stderr
    args, out = fresh_cases(tmp_path, "c")
    write(Path(args[3]), "corner,ramp_us,id_peak_ua", ["tt,failed,17.2"])
    r = run(args)
    assert r.returncode == 1 and "ramp_us = 'failed' is not a number" in r.stderr
