#!/usr/bin/env python3
"""Command bench `model` (signoff/lois.toml): fit model/lois_clamp.va at one corner and compare it
with the transistors on the 2 kV zap and on the powered rail.

signoff starts it in the project's root with SIGNOFF_HEADER (models, temperature, vdd and options
of the corner), SIGNOFF_NETLIST (the leaves as signoff/lois.toml gives them: extracted where drawn),
SIGNOFF_DIR (this run's folder), SIGNOFF_TEMP and SIGNOFF_CORNER. Steps, each in its own folder
under SIGNOFF_DIR:
  1. the block benches benches/model_{rc,fci,fcicap,drv,bigfet}.sp through the header and netlist;
  2. the fit (model/fit.py) of every parameter from their tables -> lois_clamp_params.inc;
  3. the model's 2 and 3 kV zaps (benches/model_hbm.sp, build/model/lois_clamp.osdi from `make`);
  4. the transistors' 2 kV zap: benches/hbm.sp itself, through the same header and netlist;
  5. two 2 kV zaps 100 us apart on the model (benches/model_hbm2.sp) and on the transistors
     (benches/hbm2.sp itself): the second zap from where the first left the rail;
  6. the supply glitch on the rail held at 1.32 V through 10 Ohm, 1.0 and 1.5 V high: on the model
     (benches/model_glitch.sp, both heights in one deck) and on the transistors (benches/glitch.sp
     itself, once with its own glitch_v of 1.0 V and once with that line set to 1.5 V, as
     signoff's --at sets it; folders glitch and glitch_tall);
  7. the 2 kV zap onto the rail fed at 1.32 V from a source that cannot sink, on the model
     (benches/model_hbmpwr.sp) and on the transistors (benches/hbmpwr.sp itself);
  8. the corner's card, the same text as the zaps', to build/model/cards/lois_clamp_<corner>.mod
     under the project's root (the committed model/cards/ must equal it: [[rebuilt]]), and the
     block folders that it was fitted from to build/model/fitdata/<corner>/.
`python3 model/run.py --refit FOLDER CORNER TEMP_C` fits the card again from such a folder, with no
simulation, and prints it (tests/test_card_generator.py). Either way the fit runs on pinned
arithmetic (ARITHMETIC below), so the card is the same whatever the caller's environment (R44).
Prints "name = value" lines: hbm_err_pct (model against transistors, 2 kV peak, percent of the
transistors'), hbm3kv_peak_v, both peaks, the errors on the spike (first 5 ns) and on the plateau
(5 to 40 ns), the second zap's peak and the rail before it on the model and on the transistors,
the powered rail's figures on the model and on the transistors side by side (glitch_*_sag_v, the
rail's lowest value from the glitch's start to 10 us after its end, at 1.0 V and, as
glitch_tall_*, at 1.5 V; hbmpwr_*_peak_v, the rail's peak after the zap), and each fit's worst
error. Exits non-zero when a simulation, a table or a fit fails.
Nothing is kept between runs: every table is made in this run's folder, and the corner's old card
is removed first, so that a failed run leaves none.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# The card is compared byte for byte on whatever host runs CI (R44), so the bench pins the
# arithmetic of its fit before numpy and OpenBLAS load, whatever the caller's environment says:
# OpenBLAS's most basic x86-64 kernel (Prescott, which every x86-64 host runs) on one thread, and
# numpy on its baseline SIMD alone (every optional dispatch target off: the AVX2 and AVX-512 paths
# differ in their last bits from host to host). Names of the numpy 2.0 to 2.4 dispatch targets.
ARITHMETIC = {
    "OPENBLAS_CORETYPE": "Prescott",
    "OPENBLAS_NUM_THREADS": "1",
    "OMP_NUM_THREADS": "1",
    "NPY_DISABLE_CPU_FEATURES": " ".join([
        "AVX", "F16C", "FMA3", "AVX2", "AVX512F", "AVX512CD", "AVX512_KNL", "AVX512_KNM",
        "AVX512_SKX", "AVX512_CLX", "AVX512_CNL", "AVX512_ICL", "AVX512_SPR", "AVX512FP16",
        "X86_V3", "X86_V4"]),
}
# and nothing that would enable a feature again or choose another BLAS threading
ARITHMETIC_UNSET = ("NPY_ENABLE_CPU_FEATURES", "GOTO_NUM_THREADS", "OPENBLAS_VERBOSE")


def pin_arithmetic(environ):
    """The environment that the fit runs in: the caller's, with ARITHMETIC set over it."""
    out = {k: v for k, v in environ.items() if k not in ARITHMETIC_UNSET}
    out.update(ARITHMETIC)
    return out


if __name__ == "__main__":
    # before numpy is imported: OpenBLAS and numpy read these when they load
    _pinned = pin_arithmetic(os.environ)
    os.environ.clear()
    os.environ.update(_pinned)

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit as F  # noqa: E402

OSDI = ROOT / "build" / "model" / "lois_clamp.osdi"
CARDS = ROOT / "build" / "model" / "cards"
# the block tables and logs that each corner's card was fitted from (`--refit` reads them again)
FITDATA = ROOT / "build" / "model" / "fitdata"
# Every parameter in the card to 6 significant digits, always as d.ddddde+XX: the same fit gives
# the same bytes, and the model's own zaps simulate the card as the users get it.
CARD_FORMAT = "{:.5e}"
BLOCKS = ["model_rc", "model_fci", "model_fcicap", "model_drv", "model_bigfet"]

# Device widths in um, from the leaves (xschem/lois_fci.sch, lois_drv.sch, lois_keep.sch); the
# model's defaults carry the same numbers. Every device is 0.45 um long but MPF, 4 um at 0.9 um,
# which is taken as 2 um of the 0.45 um fit (the current at a given overdrive goes as W / L).
W = dict(pa=10.0, na=3.0, pf=4.0 * 0.45 / 0.9, nf=10.0, ms=200.0, pd=800.0, nd=50.0, gn=200.0,
         ng=2.0, k1=100.0, k2=2.0, k3=4.0)
# rhigh lengths in um (all 0.5 um wide): RG 94, RF 6.2, RPD 63. RF and RPD are not drawn alone in
# any block bench: they take RG's resistance per length (R is rppd, 800 um).
L_RG, L_RF, L_RPD = 94.0, 6.2, 63.0
# CF, the keeper's filter capacitor: an hv NMOS 10 x 10 um, taken at the BigFET's gate
# capacitance per gate area at full inversion.
CF_AREA_UM2 = 100.0
BIGFET_GATE_UM2 = 6000.0 * 0.45
DIAG_WEIGHT = 10.0

# Fits whose worst error passes these bounds fail the run (the model would not be this corner's).
LIMITS = dict(bigfet_iv=0.5, bigfet_diag=0.05, driver_p=0.5, driver_n=0.5, mcap_cv=0.08, b_cv=0.08, b_vdd_cv=0.08, bigfet_cg=0.08,
              bigfet_cj=0.08, bigfet_cgd=0.08, trip_v=0.1, trig_cv=0.08)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise F.FitError(f"{name} is not set: run as a command bench of signoff")
    return value


def compose(deck, header, netlist):
    """A block deck with the corner's header and the leaves' netlist after its title line."""
    lines = Path(deck).read_text().splitlines()
    body = [line.replace("../spice/lois_clamp.spice", str(ROOT / "spice" / "lois_clamp.spice"))
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


ERROR = re.compile(r"(?m)^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|Unable to find definition|no such command|"
                   r"unrecognized parameter|is not available or has zero length")


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=1800)
    except FileNotFoundError:
        raise F.FitError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise F.FitError(f"{name}: ngspice ran past 30 minutes")
    log = r.stdout + r.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if r.returncode != 0 or bad:
        raise F.FitError(f"{name}: ngspice failed ({bad.group(0).strip() if bad else 'exit %d' % r.returncode});"
                         f" see {folder / (name + '.log')}")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise F.FitError(f"no printed value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise F.FitError(f"{name} = {found[-1]} is not a number")


def set_param(text, name, value):
    """A composed deck with its own `.param name = ...` line set to value (a line of its own)."""
    line = re.compile(rf"(?mi)^\.param\s+{re.escape(name)}\s*=\s*\S+[ \t]*$")
    out, n = line.subn(f".param {name} = {value}", text)
    if n != 1:
        raise F.FitError(f"{n} lines `.param {name} = ...` in the deck, one expected")
    return out


def wire_loads():
    """The estimated wire loads of spice/lois_clamp.spice (a, trig, b, s, g), in farads."""
    text = (ROOT / "spice" / "lois_clamp.spice").read_text()
    loads = {}
    for node in ("a", "trig", "b", "s", "g"):
        m = re.search(rf"(?m)^xc\w*\s+{node}\s+vss\s+cparasitic\s+C=([\d.]+)([fp])", text)
        if not m:
            raise F.FitError(f"spice/lois_clamp.spice: no wire load on {node}")
        loads[node] = float(m.group(1)) * {"f": 1e-15, "p": 1e-12}[m.group(2)]
    return loads


def strap_resistances():
    text = (ROOT / "spice" / "lois_clamp.spice").read_text()
    out = {}
    for key in ("rstrap_d", "rstrap_s", "rstrap_g"):
        m = re.search(rf"(?m)^{key}\s+\S+\s+\S+\s+([\d.]+)\s*$", text)
        if not m:
            raise F.FitError(f"spice/lois_clamp.spice: no {key}")
        out[key] = float(m.group(1))
    return out


def curves(folder, prefix, min_files):
    files = sorted(folder.glob(prefix + "*"))
    if len(files) < min_files:
        raise F.FitError(f"{folder}: {len(files)} tables {prefix}*, {min_files} expected")
    return np.vstack([F.read_table(f, 4)[:, [1, 2, 3]] for f in files])


def fit_all(blocks, logs, temp_c):
    """Every model parameter from the block tables. Returns (parameters, worst errors)."""
    ut = F.thermal_voltage(temp_c)
    wl = wire_loads()
    p, err = {}, {}

    # detector: R and Mcap
    p["r_det"] = printed(logs["model_rc"], "r_det_ohm")
    cv = F.read_table(blocks["model_rc"] / "rc_cv.dat", 2, 20)
    mc, err["mcap_cv"] = F.fit_csteps(cv[:, 0], cv[:, 1], steps=2)
    p.update(m_c0=mc["c0"] + wl["a"], m_ci=mc["c1"], m_vi=mc["v1"], m_si=mc["s1"],
             m_cc=mc["c2"], m_vc=mc["v2"], m_sc=mc["s2"])

    # driver: hv PMOS and NMOS per um of width, with RG; RF and RPD by RG's rhigh per length
    p["r_g"] = printed(logs["model_drv"], "r_g_ohm")
    per_um = p["r_g"] / L_RG
    p["r_f"], p["r_pd"] = per_um * L_RF, per_um * L_RPD
    # each curve carries the other device's off current too: fit the PMOS on the pull-up curves,
    # the NMOS on the pull-down curves less the PMOS's off current, then the PMOS again less the
    # NMOS's off current
    # The transfer curves (b swept) carry the subthreshold slope that a power-on depends on.
    up = curves(blocks["model_drv"], "drv_up_", 5)
    dn = curves(blocks["model_drv"], "drv_dn_", 5)
    ptr = curves(blocks["model_drv"], "drv_ptr_", 3)
    # the NMOS's transfer less its first point (b at 0 V), which is RG's current at that rail:
    # RG's current is a thousand times the NMOS's below threshold, so it is taken away as measured
    ntr = []
    for part in (curves(blocks["model_drv"], name.name, 1) for name in
                 sorted((blocks["model_drv"]).glob("drv_ntr_*"))):
        first = part[np.argmin(part[:, 0])]
        diff = part[:, 2] - first[2]
        sure = np.abs(diff) > 0.01 * abs(first[2])   # where RG's share no longer swamps it
        ntr.append(np.column_stack([part[sure, 0], part[sure, 1], diff[sure]]))
    if len(ntr) < 3:
        raise F.FitError(f"{blocks['model_drv']}: {len(ntr)} tables drv_ntr_*, 3 expected")
    ntr = np.vstack(ntr)
    nm = None
    for _ in range(2):
        rail, vg, iout = up.T
        ip = iout + vg / p["r_g"]
        if nm is not None:
            # MND and MGN, both with their gates at 0 V on these curves
            ip = ip + (W["nd"] + W["gn"]) * F.mos_current(nm, 0.0, vg, ut)
        vsg, vsd = np.r_[rail, ptr[:, 0]], np.r_[rail - vg, ptr[:, 1]]
        ip = np.r_[ip, ptr[:, 2]]
        pm, err["driver_p"] = F.fit_mos(vsg, vsd, ip / W["pd"], ut)
        rail, vg, iout = dn.T
        inn = -iout - vg / p["r_g"] + W["pd"] * F.mos_current(pm, 0.0, rail - vg, ut)
        vgs, vds = np.r_[rail, ntr[:, 0]], np.r_[vg, ntr[:, 1]]
        inn = np.r_[inn, -ntr[:, 2]]
        nm, err["driver_n"] = F.fit_mos(vgs, vds, inn / W["nd"], ut)
    for k in F.MOS_NAMES:
        p["p_" + k], p["n_" + k] = pm[k], nm[k]

    # INV_A's trip against the rail, RT; RS
    p["r_t"] = printed(logs["model_fci"], "r_t_ohm")
    p["r_s"] = printed(logs["model_fci"], "r_s_ohm")
    trip = F.read_table(blocks["model_fci"] / "fci_trip.dat", 2, 5)
    p["ka"], err["trip_v"] = F.fit_trip(trip[:, 0], trip[:, 1], nm, pm, W["pa"], W["na"], p["r_t"], ut)

    # node capacitances of trig, b, s and g (block couplings, wire loads of spice/lois_clamp.spice)
    lf, ld = logs["model_fcicap"], logs["model_drv"]
    c_trig_vdd = printed(lf, "c_trig_vdd_f")
    # trig's C-V (CT inverts once trig is high) less its coupling to the rail, which stays apart
    ct = F.read_table(blocks["model_fcicap"] / "fci_ctrig.dat", 2, 20)
    tc, err["trig_cv"] = F.fit_csteps(ct[:, 0], ct[:, 1], steps=1)
    p.update(c_trig=tc["c0"] - c_trig_vdd + wl["trig"], c_trig1=tc["c1"], c_vt1=tc["v1"],
             c_st1=tc["s1"])
    p["c_trig_vdd"] = c_trig_vdd
    p["c_s_vdd"] = printed(lf, "c_s_vdd_f")
    p["c_s"] = printed(lf, "c_s_f") + wl["s"]
    c_bg = printed(ld, "c_bg_f")
    # b to the rail: the driver's coupling against V(vdd, b) plus INV_FB's (one bias); b to vss:
    # the cell's C-V on b, plus the driver's input less its couplings to the rail and to g
    c_b_vdd_fci = printed(lf, "c_b_vdd_f")
    extra_b = printed(ld, "c_bdrv_f") - printed(ld, "c_bdrv_vdd_f") - c_bg - c_b_vdd_fci + wl["b"]
    cb = F.read_table(blocks["model_fcicap"] / "fci_cb.dat", 2, 20)
    # b carries no MOS capacitor: its C-V falls with v(b) (the drain junctions, MS's the largest)
    bc, err["b_cv"] = F.fit_csteps(cb[:, 0], cb[:, 1] + extra_b, steps="down")
    p.update(c_b0=bc["c0"], c_b1=bc["c1"], c_vb1=bc["v1"], c_sb1=bc["s1"],
             c_b2=bc["c2"], c_vb2=bc["v2"], c_sb2=bc["s2"])
    cbv = F.read_table(blocks["model_drv"] / "drv_cbv.dat", 2, 10)
    bv, err["b_vdd_cv"] = F.fit_csteps(cbv[:, 0], cbv[:, 1] + c_b_vdd_fci, steps=1)
    p.update(c_bv0=bv["c0"], c_bv1=bv["c1"], c_vbv1=bv["v1"], c_sbv1=bv["s1"])
    c_g_vdd = printed(ld, "c_g_vdd_f")
    p.update(c_g=printed(ld, "c_g_f") - c_g_vdd - c_bg + wl["g"], c_g_vdd=c_g_vdd, c_bg=c_bg)

    # BigFET: I-V on the output, transfer and diagonal curves; gate charge; drain junction
    bf = blocks["model_bigfet"]
    # The fit keeps the region that a zap and a power-on visit: the drain at most 1.5 V above the
    # gate (g follows the rail to within 1.2 V once it passes 1.2 V), or at most 1.5 V; the
    # diagonal (gate on drain, the plateau of a zap) weighs ten points.
    grid = np.vstack([curves(bf, "bigfet_out_", 10), curves(bf, "bigfet_tr_", 3)])
    diag = F.read_table(bf / "bigfet_diag", 2, 20)
    iv = np.vstack([grid, np.column_stack([diag[:, 0], diag[:, 0], diag[:, 1]])])
    wts = np.r_[np.ones(len(grid)), np.full(len(diag), DIAG_WEIGHT)]
    sel = (iv[:, 1] <= iv[:, 0] + 1.5) | (iv[:, 1] <= 1.5)
    fm, err["bigfet_iv"] = F.fit_mos(iv[sel, 0], iv[sel, 1], iv[sel, 2], ut, i_floor=1e-10,
                                     weights=wts[sel])
    on = diag[:, 0] >= 1.5
    err["bigfet_diag"] = float(np.abs(F.mos_current(fm, diag[on, 0], diag[on, 0], ut) / diag[on, 1] - 1).max())
    for k in F.MOS_NAMES:
        p["f_" + k] = fm[k]
    # Cdd and Cgd against the drain (gate at 0 V): the gate-drain part falls with v(d) - v(g)
    # like a junction (the drain's depletion under the overlap), and so does the rest of Cdd
    cd = F.read_table(bf / "bigfet_cd.dat", 3, 10)
    gd, err["bigfet_cgd"] = F.fit_cjunc(cd[:, 0], cd[:, 2])
    p.update(f_cgd0=gd["cj0"], f_pbd=gd["pb"], f_mjd=gd["mj"])
    cj, err["bigfet_cj"] = F.fit_cjunc(cd[:, 0], cd[:, 1] - cd[:, 2])
    p.update(f_cj0=cj["cj0"], f_pb=cj["pb"], f_mj=cj["mj"])
    # Cgg with the drain at 0 V holds Cgd at zero bias: the rest is the gate to the source
    cg = F.read_table(bf / "bigfet_cg.dat", 2, 20)
    pos = cg[:, 0] >= 0
    gc, err["bigfet_cg"] = F.fit_csteps(cg[pos, 0], cg[pos, 1] - gd["cj0"], steps=1)
    p.update(f_cg0=gc["c0"], f_cg1=gc["c1"], f_vg1=gc["v1"], f_sg1=gc["s1"])
    p["c_dis"] = (gc["c0"] + gc["c1"] + gd["cj0"]) / BIGFET_GATE_UM2 * CF_AREA_UM2

    p.update({"w_" + k: v for k, v in W.items()})
    straps = strap_resistances()
    p.update({"rs_d": straps["rstrap_d"], "rs_s": straps["rstrap_s"], "rs_g": straps["rstrap_g"]})
    for name, worst in err.items():
        if not worst <= LIMITS[name]:
            raise F.FitError(f"fit {name}: worst error {worst:.3g} past {LIMITS[name]}")
    return p, err


def model_card(p, corner, temp_c):
    """The .model card of model/lois_clamp.va with the fitted parameters, sorted, one a line."""
    lines = [f"* Generated by the model bench (model/run.py, `signoff run signoff/lois.toml`, bench model)"
             f" at corner {corner}: do not edit.",
             f"* model/lois_clamp.va with its parameters fitted at {corner}, {temp_c:g} C: simulate it at"
             f" .temp {temp_c:g}.",
             ".model lois_clamp_fit lois_clamp"]
    for k, v in sorted(p.items()):
        if not math.isfinite(v):
            raise F.FitError(f"fitted parameter {k} = {v} is not a number")
        lines.append(f"+ {k}={CARD_FORMAT.format(v + 0.0)}")   # + 0.0: no -0.00000e+00
    return "\n".join(lines) + "\n"


def card_path(corner):
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise F.FitError(f"SIGNOFF_CORNER = {corner!r} is not a corner name")
    return CARDS / f"lois_clamp_{corner}.mod"


def write_card(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


def with_osdi(text):
    if not OSDI.is_file():
        raise F.FitError(f"{OSDI}: not built (make model)")
    return text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)


def peaks(dat):
    t = F.read_table(dat, 3, 50)
    time, rail = t[:, 0], t[:, 1]
    spike = rail[time <= 5e-9].max()
    plateau = rail[(time > 5e-9) & (time <= 40e-9)].max()
    return spike, plateau


def keep_fitdata(blocks, corner):
    """The block folders that the corner's card was fitted from, to build/model/fitdata/<corner>/,
    so that `--refit` (and tests/test_card_generator.py) can fit them again."""
    dest = FITDATA / card_path(corner).stem.removeprefix("lois_clamp_")
    shutil.rmtree(dest, ignore_errors=True)
    for name, folder in blocks.items():
        shutil.copytree(folder, dest / name)


def refit(folder, corner, temp_c):
    """The card fitted again from the block folders that keep_fitdata wrote (no simulation)."""
    folder = Path(folder)
    blocks, logs = {}, {}
    for name in BLOCKS:
        log = folder / name / f"{name}.log"
        if not log.is_file():
            raise F.FitError(f"{log}: no such block log")
        blocks[name], logs[name] = folder / name, log.read_text()
    p, _ = fit_all(blocks, logs, temp_c)
    return model_card(p, corner, temp_c)


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    temp_c = float(env("SIGNOFF_TEMP"))
    run_dir = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    built = card_path(corner)
    built.unlink(missing_ok=True)
    blocks, logs = {}, {}
    for name in BLOCKS:
        folder = run_dir / name
        logs[name] = ngspice(folder, name, compose(ROOT / "benches" / f"{name}.sp", header, netlist))
        blocks[name] = folder
    p, err = fit_all(blocks, logs, temp_c)
    card = model_card(p, corner, temp_c)
    keep_fitdata(blocks, corner)

    zap = run_dir / "model_hbm"
    zap.mkdir(parents=True, exist_ok=True)
    (zap / "lois_clamp_params.inc").write_text(card)
    text = compose(ROOT / "benches" / "model_hbm.sp", header, netlist)
    log_m = ngspice(zap, "model_hbm", with_osdi(text))
    vm2, vm3 = printed(log_m, "peak_v_2kv"), printed(log_m, "peak_v_3kv")

    tr = run_dir / "hbm"
    log_t = ngspice(tr, "hbm", compose(ROOT / "benches" / "hbm.sp", header, netlist))
    vt2 = printed(log_t, "peak_v")

    # two zaps 100 us apart, on the model and on the transistors
    zap2 = run_dir / "model_hbm2"
    zap2.mkdir(parents=True, exist_ok=True)
    (zap2 / "lois_clamp_params.inc").write_text(card)
    log_m2 = ngspice(zap2, "model_hbm2",
                     with_osdi(compose(ROOT / "benches" / "model_hbm2.sp", header, netlist)))
    tr2 = run_dir / "hbm2"
    log_t2 = ngspice(tr2, "hbm2", compose(ROOT / "benches" / "hbm2.sp", header, netlist))

    # the powered rail: the glitch at 1.0 and 1.5 V, and the zap from a source that cannot sink
    glm = run_dir / "model_glitch"
    glm.mkdir(parents=True, exist_ok=True)
    (glm / "lois_clamp_params.inc").write_text(card)
    log_gm = ngspice(glm, "model_glitch",
                     with_osdi(compose(ROOT / "benches" / "model_glitch.sp", header, netlist)))
    glitch = compose(ROOT / "benches" / "glitch.sp", header, netlist)
    log_gt = ngspice(run_dir / "glitch", "glitch", set_param(glitch, "glitch_v", "1.0"))
    log_gt15 = ngspice(run_dir / "glitch_tall", "glitch", set_param(glitch, "glitch_v", "1.5"))
    pwm = run_dir / "model_hbmpwr"
    pwm.mkdir(parents=True, exist_ok=True)
    (pwm / "lois_clamp_params.inc").write_text(card)
    log_pm = ngspice(pwm, "model_hbmpwr",
                     with_osdi(compose(ROOT / "benches" / "model_hbmpwr.sp", header, netlist)))
    log_pt = ngspice(run_dir / "hbmpwr", "hbmpwr",
                     compose(ROOT / "benches" / "hbmpwr.sp", header, netlist))

    sm, pm_ = peaks(zap / "model_hbm_2kv.dat")
    st, pt = peaks(tr / "hbm.dat")
    figures = dict(
        hbm_err_pct=abs(vm2 - vt2) / vt2 * 100.0,
        hbm3kv_peak_v=vm3,
        hbm_model_peak_v=vm2,
        hbm_transistor_peak_v=vt2,
        spike_err_pct=abs(sm - st) / st * 100.0,
        plateau_err_pct=abs(pm_ - pt) / pt * 100.0,
        hbm2_model_rail_pre_v=printed(log_m2, "rail_pre_v"),
        hbm2_model_peak2_v=printed(log_m2, "peak2_v"),
        hbm2_transistor_rail_pre_v=printed(log_t2, "rail_pre_v"),
        hbm2_transistor_peak2_v=printed(log_t2, "peak2_v"),
        glitch_model_sag_v=printed(log_gm, "rail_min_v"),
        glitch_transistor_sag_v=printed(log_gt, "rail_min_v"),
        glitch_tall_model_sag_v=printed(log_gm, "rail_min_tall_v"),
        glitch_tall_transistor_sag_v=printed(log_gt15, "rail_min_v"),
        hbmpwr_model_peak_v=printed(log_pm, "peak_v"),
        hbmpwr_transistor_peak_v=printed(log_pt, "peak_v"),
    )
    for name, worst in err.items():
        figures[f"fit_{name}_err"] = worst
    write_card(built, card)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


USAGE = "usage: run.py (as signoff's command bench) | run.py --refit FOLDER CORNER TEMP_C"


def cli(argv):
    if not argv:
        return main()
    if len(argv) != 4 or argv[0] != "--refit":
        raise F.FitError(USAGE)
    try:
        temp_c = float(argv[3])
    except ValueError:
        raise F.FitError(f"TEMP_C = {argv[3]!r} is not a number; {USAGE}")
    sys.stdout.write(refit(argv[1], argv[2], temp_c))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(cli(sys.argv[1:]))
    except (F.FitError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
