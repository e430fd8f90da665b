"""The committed model cards (model/cards/, written by model/run.py) and the user deck model/example.sp.

Each card must carry the generator's first line, set every parameter of model/lois_clamp.va (and
none other) to a number in the fixed format, and give in model/example.sp, with no fit, the 2 kV
peak that the model bench printed at its corner. A missing card, OSDI or ngspice fails.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit as F  # noqa: E402
import run as R  # noqa: E402

CARDS = ROOT / "model" / "cards"
DECK = ROOT / "model" / "example.sp"
OSDI = ROOT / "build" / "model" / "lois_clamp.osdi"

# hbm_model_peak_v (V), the model's 2 kV peak, as printed by the model bench on the fit that wrote
# the committed cards: `signoff sim signoff/lois.toml model --corner C --samples 0`, one corner a
# run, the leaves extracted.
MODEL_PEAK_V = dict(tt=2.0564, ss_hot=2.3877, ss_cold=2.0935, ff_hot=2.1078, ff_cold=1.8246)
PEAK_TOLERANCE = 0.02

VALUE = re.compile(r"-?\d\.\d{5}e[+-]\d\d\d?")


def corner_temps():
    limits = tomllib.loads((ROOT / "signoff" / "lois.limits.toml").read_text())
    return {c["name"]: float(c["temp"]) for c in limits["corner"]}


def va_parameters():
    text = (ROOT / "model" / "lois_clamp.va").read_text()
    names = set()
    for stmt in re.findall(r"(?m)^\s*parameter\s+real\s+([^;]*);", text):
        names.update(re.findall(r"(\w+)\s*=", stmt))
    return names


def read_card(path):
    """(comment lines, {parameter: value}) of a card; anything else in it fails."""
    if not path.is_file():
        pytest.fail(f"{path}: no such card")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or lines[2] != ".model lois_clamp_fit lois_clamp":
        pytest.fail(f"{path}: no '.model lois_clamp_fit lois_clamp' on its third line")
    params = {}
    for n, line in enumerate(lines[3:], start=4):
        m = re.fullmatch(r"\+ (\w+)=(\S+)", line)
        if not m or not VALUE.fullmatch(m.group(2)):
            pytest.fail(f"{path}: line {n} is not '+ name=d.ddddde+XX': {line}")
        if m.group(1) in params:
            pytest.fail(f"{path}: {m.group(1)} twice")
        params[m.group(1)] = float(m.group(2))
    if list(params) != sorted(params):
        pytest.fail(f"{path}: parameters not sorted")
    return lines[:2], params


def test_the_five_corners_have_a_card_and_a_figure():
    assert set(MODEL_PEAK_V) == set(corner_temps())
    assert sorted(CARDS.glob("lois_clamp_*.mod")) == sorted(CARDS / f"lois_clamp_{c}.mod" for c in MODEL_PEAK_V)


@pytest.mark.parametrize("corner", sorted(MODEL_PEAK_V))
def test_card_is_generated_and_parses(corner):
    temp = corner_temps()[corner]
    comments, params = read_card(CARDS / f"lois_clamp_{corner}.mod")
    assert comments == R.model_card({}, corner, temp).splitlines()[:2]
    assert set(params) == va_parameters()
    assert all(math.isfinite(v) for v in params.values())
    assert params["w_pd"] == 800.0 and params["r_det"] > 0   # a known width and a fitted resistor


def run_example(card, temp_c, folder):
    text = DECK.read_text()
    for pattern, line in ((r"^\.include cards/lois_clamp_tt\.mod$", f".include {card}"),
                          (r"^\.temp 27$", f".temp {temp_c:g}"),
                          (r"^pre_osdi build/model/lois_clamp\.osdi$", f"pre_osdi {OSDI}")):
        text, n = re.subn(pattern, line, text, flags=re.M)
        assert n == 1, f"{DECK}: no line {pattern}"
    (folder / "example.sp").write_text(text)
    try:
        r = subprocess.run(["ngspice", "-b", "example.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        pytest.fail("ngspice not found")
    log = r.stdout + r.stderr
    assert r.returncode == 0 and not R.ERROR.search(log), log[-2000:]
    return R.printed(log, "peak_v")


@pytest.mark.parametrize("corner", sorted(MODEL_PEAK_V))
def test_example_gives_the_model_bench_peak(corner, tmp_path):
    assert OSDI.is_file(), f"{OSDI}: not built (make model)"
    card = CARDS / f"lois_clamp_{corner}.mod"
    assert card.is_file(), f"{card}: no such card"
    peak = run_example(card, corner_temps()[corner], tmp_path)
    assert peak == pytest.approx(MODEL_PEAK_V[corner], rel=PEAK_TOLERANCE)


def test_model_card_digits_and_order():
    card = R.model_card({"r_t": 1020000.4, "c_g": 1.23456789e-12, "c_b1": -0.0, "n_vt": -0.0123456}, "tt", 27.0)
    assert card.splitlines()[2:] == [".model lois_clamp_fit lois_clamp", "+ c_b1=0.00000e+00",
                                     "+ c_g=1.23457e-12", "+ n_vt=-1.23456e-02", "+ r_t=1.02000e+06"]
    assert card.splitlines()[1].endswith(".temp 27.")
    # the same fit in another order gives the same bytes
    assert card == R.model_card({"n_vt": -0.0123456, "r_t": 1020000.4, "c_b1": 0.0, "c_g": 1.23456789e-12},
                                "tt", 27.0)


def test_model_card_refuses_a_value_that_is_not_a_number():
    with pytest.raises(F.FitError):
        R.model_card({"r_t": float("nan")}, "tt", 27.0)


def test_card_path_takes_a_corner_name_only():
    assert R.card_path("ss_cold") == ROOT / "build" / "model" / "cards" / "lois_clamp_ss_cold.mod"
    for bad in ("", "../tt", "tt/x", "tt cold"):
        with pytest.raises(F.FitError):
            R.card_path(bad)


def test_model_bench_without_a_corner_fails(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(F.FitError, match="SIGNOFF_CORNER"):
        R.main()
