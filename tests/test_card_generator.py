"""The model cards' generator (model/run.py) gives the same card whatever arithmetic the caller asks for.

The model bench keeps the block tables that each corner's card was fitted from in
build/model/fitdata/<corner>/ (`make model-cards`), and `python3 model/run.py --refit` fits them again
without simulating. Here each corner is fitted again with the caller asking for other OpenBLAS
kernels, other numpy CPU features and eight threads: the bench pins its own arithmetic (R44), so
every card must equal, byte for byte, the one that `make model-cards` wrote to build/model/cards/,
which signoff's rebuilt check holds the committed model/cards/ to. A corner with no fit data, a
refit that fails, or a card that differs fails.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run as R  # noqa: E402

FITDATA = ROOT / "build" / "model" / "fitdata"
BUILT = ROOT / "build" / "model" / "cards"

# What a caller might have set: other OpenBLAS kernels, more threads, numpy's AVX-512 and AVX2
# paths left on or asked for explicitly.
CALLERS = {
    "skylakex_8_threads": {"OPENBLAS_CORETYPE": "SkylakeX", "OPENBLAS_NUM_THREADS": "8",
                           "OMP_NUM_THREADS": "8", "NPY_DISABLE_CPU_FEATURES": ""},
    "haswell_avx512_on": {"OPENBLAS_CORETYPE": "Haswell", "OPENBLAS_NUM_THREADS": "4",
                          "NPY_ENABLE_CPU_FEATURES": "", "NPY_DISABLE_CPU_FEATURES": ""},
    "zen_no_pins": {"OPENBLAS_CORETYPE": "Zen", "GOTO_NUM_THREADS": "8"},
}


def corner_temps():
    limits = tomllib.loads((ROOT / "signoff" / "lois.limits.toml").read_text())
    return {c["name"]: float(c["temp"]) for c in limits["corner"]}


def refit(corner, temp, caller, cwd):
    env = {k: v for k, v in os.environ.items() if not k.startswith(("OPENBLAS_", "NPY_", "OMP_", "GOTO_"))}
    env.update(caller)
    try:
        r = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), "--refit",
                            str(FITDATA / corner), corner, f"{temp:g}"],
                           cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        pytest.fail(f"refit at {corner} ran past 10 minutes")
    assert r.returncode == 0, r.stderr[-2000:]
    return r.stdout


@pytest.mark.parametrize("caller", sorted(CALLERS))
@pytest.mark.parametrize("corner", sorted(corner_temps()))
def test_refit_gives_the_built_card(corner, caller, tmp_path):
    built = BUILT / f"lois_clamp_{corner}.mod"
    assert built.is_file(), f"{built}: no card (make model-cards)"
    assert (FITDATA / corner).is_dir(), f"{FITDATA / corner}: no fit data (make model-cards)"
    card = refit(corner, corner_temps()[corner], CALLERS[caller], tmp_path)
    assert card == built.read_text()


def test_pin_overrides_the_callers_arithmetic():
    pinned = R.pin_arithmetic({"OPENBLAS_CORETYPE": "SkylakeX", "OPENBLAS_NUM_THREADS": "8",
                               "NPY_ENABLE_CPU_FEATURES": "AVX512F", "HOME": "/h"})
    assert pinned["OPENBLAS_CORETYPE"] == "Prescott" and pinned["OPENBLAS_NUM_THREADS"] == "1"
    assert "NPY_ENABLE_CPU_FEATURES" not in pinned and pinned["HOME"] == "/h"
    assert {"X86_V3", "X86_V4", "AVX2", "AVX512F", "AVX512_SKX"} <= set(pinned["NPY_DISABLE_CPU_FEATURES"].split())


def test_the_bench_runs_on_numpys_baseline_alone():
    # the environment that run.py sets for itself (pin_arithmetic) takes effect: in a process started
    # with it, every optional numpy dispatch target is off, whatever the caller had asked for
    caller = {k: v for k, v in os.environ.items() if not k.startswith("NPY_")}
    caller["NPY_ENABLE_CPU_FEATURES"] = ""
    probe = ("from numpy._core._multiarray_umath import __cpu_dispatch__ as d, __cpu_features__ as f; "
             "print(len(d), sorted(k for k in d if f.get(k)))")
    r = subprocess.run([sys.executable, "-c", probe], env=R.pin_arithmetic(caller), capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    count, on = r.stdout.strip().split(" ", 1)
    assert int(count) > 0 and on == "[]"


def test_refit_without_fit_data_or_with_a_bad_temperature_fails(tmp_path):
    for args in (["--refit", str(tmp_path / "none"), "tt", "27"], ["--refit", str(FITDATA / "tt"), "tt", "warm"],
                 ["--refit", str(FITDATA / "tt")], ["--fit"]):
        r = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), *args], cwd=tmp_path,
                           capture_output=True, text=True, timeout=120)
        assert r.returncode == 1 and r.stdout == "", args
        assert r.stderr.startswith("model: "), r.stderr
