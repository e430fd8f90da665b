"""LOIS model fit: the parameters of model/lois_clamp.va from block-bench tables.

Product code for the command bench `model` (model/run.py); tests in tests/test_model_fit.py.
Every function here computes the same equations as the Verilog-A model, so a parameter set that
reproduces a table here reproduces it in the model:

  ekv        i = 2 n beta Ut^2 (F(vp) - F(vp - vds)) (1 + lambda |vds|) / (1 + theta vov + theta2 vov^2),
             F(x) = ln(1 + exp(x / 2Ut))^2, vp = (vgs - vt + sigma |vds|) / n,
             vov = 2 n Ut ln(1 + exp((vgs - vt) / 2 n Ut))   (|vds| smoothed as in the model)
  csteps     C(v) = c0 + c1 / (1 + exp(-(v - v1) / s1)) [+ c2 / (1 + exp(-(v2 - v) / s2))]
  cjunc      C(v) = cj0 / (1 + v / pb)^mj
  trip       INV_A's trip: the a at which MPA's current equals ka times MNA's plus RT's, with
             trig at half the rail

A table that is missing, empty, not numbers, or has too few points raises FitError; so does a fit
that ends far from its table (its worst error is returned and checked by the caller).
"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, brentq

K_OVER_Q = 8.617333262e-5  # V/K

# Every least-squares fit runs to its optimum, not to scipy's default stopping point (1e-8), so
# that the card's sixth digit is the optimum's and not where the optimizer happened to stop (R44).
# At these tolerances trf stops when a step no longer changes the cost or the parameters by more
# than a few units in the last place; a fit that ends for any other reason fails.
TIGHT = 4 * np.finfo(float).eps
MAX_NFEV = 20000
# A parameter that ends this close to a bound, relative to its bounds' span, is the bound itself: it
# is written as the bound (0.0, not the 1e-19 that trf leaves it at), whatever the host.
AT_BOUND = 1e-9


class FitError(Exception):
    """A table that can't be read or a fit that can't be trusted."""


def thermal_voltage(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


# ---------------------------------------------------------------- tables

def read_table(path, ncols, min_rows=3):
    """Rows of numbers from an ngspice wrdata file (first line: names). Columns as a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    rows = []
    for n, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            if n == 0:
                continue  # the names line
            raise FitError(f"{path}: line {n + 1} is not numbers: {line.strip()[:60]}")
        if len(values) < ncols:
            raise FitError(f"{path}: line {n + 1} has {len(values)} columns, not {ncols}")
        rows.append(values[:ncols])
    if len(rows) < min_rows:
        raise FitError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return table


def wrdata_columns(path, names, min_rows=3):
    """ngspice wrdata with wr_singlescale and wr_vecnames: scale, then one column a vector.
    Without wr_singlescale each vector repeats the scale: both layouts are read."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    first = path.read_text().splitlines()[:1]
    header = first[0].split() if first else []
    ncols = len(header)
    if ncols < len(names):
        raise FitError(f"{path}: {ncols} columns named, {len(names)} expected")
    table = read_table(path, ncols, min_rows)
    return {name: table[:, i] for i, name in enumerate(names)}


# ---------------------------------------------------------------- device equations

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def ekv(vgs, vds, vt, n, beta, theta, lam, sigma, ut, theta2=0.0):
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vabs = np.sqrt(vds * vds + 1e-4)
    vp = (vgs - vt + sigma * vabs) / n
    ff = softplus(vp / (2.0 * ut))
    fr = softplus((vp - vds) / (2.0 * ut))
    vov = 2.0 * n * ut * softplus((vgs - vt) / (2.0 * n * ut))
    return (2.0 * n * beta * ut * ut * (ff * ff - fr * fr) * (1.0 + lam * vabs)
            / (1.0 + theta * vov + theta2 * vov * vov))


MOS_NAMES = ("vt", "n", "beta", "theta", "lambda", "sigma", "theta2")


def mos_current(p, vgs, vds, ut):
    return ekv(vgs, vds, p["vt"], p["n"], p["beta"], p["theta"], p["lambda"], p["sigma"], ut, p["theta2"])


def csteps(v, c0, c1, v1, s1, c2=0.0, v2=0.0, s2=1.0):
    v = np.asarray(v, dtype=float)
    return c0 + c1 / (1.0 + np.exp(-(v - v1) / s1)) + c2 / (1.0 + np.exp(-(v2 - v) / s2))


def cjunc(v, cj0, pb, mj):
    return cj0 / np.power(1.0 + np.asarray(v, dtype=float) / pb, mj)


# ---------------------------------------------------------------- fits

def solve(resid, x0, lo, hi, x_scale=1.0):
    """least_squares (trf) from x0 within [lo, hi], run to its optimum (TIGHT, R44). Returns the
    result with x snapped onto a bound where it ends within AT_BOUND of the bounds' span of it.
    A fit that stops on its evaluation count, or on anything but convergence, raises FitError."""
    lo, hi = np.asarray(lo, dtype=float), np.asarray(hi, dtype=float)
    r = least_squares(resid, x0, bounds=(lo, hi), x_scale=x_scale, method="trf",
                      ftol=TIGHT, xtol=TIGHT, gtol=TIGHT, max_nfev=MAX_NFEV)
    if r.status <= 0:
        raise FitError(f"least_squares did not converge: {r.message}")
    x = np.array(r.x, dtype=float)
    span = hi - lo
    x = np.where(x - lo <= AT_BOUND * span, lo, x)
    x = np.where(hi - x <= AT_BOUND * span, hi, x)
    r.x = x
    r.cost = 0.5 * float(np.sum(np.square(resid(x))))
    return r



def fit_mos(vgs, vds, ids, ut, i_floor=None, guess_vt=0.6, weights=None):
    """EKV parameters of one device from (vgs, vds, id) with vds > 0 and id > 0.
    The residual is the log of the current ratio, so subthreshold and strong inversion weigh alike;
    weights (one a point) lean it towards the points that the clamp's figures depend on.
    Returns (parameters, worst relative error over points above i_floor)."""
    vgs, vds, ids = (np.asarray(x, dtype=float) for x in (vgs, vds, ids))
    wt = np.ones_like(ids) if weights is None else np.asarray(weights, dtype=float)
    if wt.shape != ids.shape:
        raise FitError("fit_mos: one weight a point")
    keep = (vds > 0.02) & (ids > 0)
    if keep.sum() < 8:
        raise FitError(f"fit_mos: {keep.sum()} usable points (vds > 20 mV, id > 0)")
    vgs, vds, ids, wt = vgs[keep], vds[keep], ids[keep], wt[keep]
    if i_floor is None:
        i_floor = ids.max() * 1e-9
    w = np.log(ids + i_floor)

    def unpack(x):
        return dict(vt=x[0], n=x[1], beta=math.exp(x[2]), theta=x[3], **{"lambda": x[4]}, sigma=x[5],
                    theta2=x[6])

    def resid(x):
        return wt * (np.log(np.abs(mos_current(unpack(x), vgs, vds, ut)) + i_floor) - w)

    # beta from the largest current with the other parameters at their guesses
    j = np.argmax(ids)
    b0 = ids[j] / max(float(mos_current(dict(vt=guess_vt, n=1.3, beta=1.0, theta=0.0, **{"lambda": 0.0},
                                             sigma=0.0, theta2=0.0), vgs[j], vds[j], ut)), 1e-30)
    best = None
    for vt0 in (guess_vt - 0.2, guess_vt, guess_vt + 0.2):
        x0 = [vt0, 1.3, math.log(b0), 0.1, 0.02, 0.01, 0.01]
        lo = [-0.5, 1.0, math.log(b0) - 12, 0.0, 0.0, 0.0, 0.0]
        hi = [2.0, 3.0, math.log(b0) + 12, 10.0, 1.0, 0.3, 10.0]
        r = solve(resid, x0, lo, hi, x_scale=[0.1, 0.1, 1.0, 0.1, 0.02, 0.02, 0.02])
        if best is None or r.cost < best.cost:
            best = r
    p = unpack(best.x)
    big = ids > 10 * i_floor
    err = np.abs(mos_current(p, vgs, vds, ut)[big] / ids[big] - 1.0)
    return p, float(err.max())


def fit_csteps(v, c, steps=1):
    """C(v) as a constant plus one upward step (steps=1), an upward and a downward step (2), or one
    downward step alone (steps="down": the falling junctions of a node with no MOS capacitor; c1
    is then 0, so a fit with no upward step in its data has no ill-set term to wander).
    Returns (dict c0 c1 v1 s1 [c2 v2 s2], worst error relative to the largest C)."""
    v, c = np.asarray(v, dtype=float), np.asarray(c, dtype=float)
    if steps == "down":
        return fit_cdown(v, c)
    if len(v) < 3 * steps + 3:
        raise FitError(f"fit_csteps: {len(v)} points")
    if np.any(c <= 0):
        raise FitError("fit_csteps: a capacitance is not positive")
    cmin, cmax = c.min(), c.max()
    dc = np.gradient(c, v)
    v1 = v[np.argmax(dc)]
    x0 = [cmin, cmax - cmin, v1, 0.1]
    lo = [0.0, 0.0, v.min() - 1.0, 0.005]
    hi = [2 * cmax, 2 * cmax, v.max() + 1.0, 2.0]
    if steps == 2:
        v2 = v[np.argmin(dc)]
        x0 += [cmax - cmin, v2, 0.1]
        lo += [0.0, v.min() - 1.0, 0.005]
        hi += [2 * cmax, v.max() + 1.0, 2.0]
    scale = cmax

    def resid(x):
        return (csteps(v, *x) - c) / scale

    r = solve(resid, x0, lo, hi)
    names = ["c0", "c1", "v1", "s1", "c2", "v2", "s2"][:len(x0)]
    return dict(zip(names, r.x)), float(np.abs(resid(r.x)).max())


def fit_cdown(v, c):
    """C(v) = c0 + c2 / (1 + exp(-(v2 - v) / s2)): a constant and one downward step. Returns the
    same dict as fit_csteps(steps=2) with c1 = 0 (v1 = 0, s1 = 1), and the worst error relative to
    the largest C."""
    v, c = np.asarray(v, dtype=float), np.asarray(c, dtype=float)
    if len(v) < 6:
        raise FitError(f"fit_cdown: {len(v)} points")
    if np.any(c <= 0):
        raise FitError("fit_cdown: a capacitance is not positive")
    cmin, cmax = c.min(), c.max()
    x0 = [cmin, cmax - cmin, v[np.argmin(np.gradient(c, v))], 0.5]
    lo = [0.0, 0.0, v.min() - 5.0, 0.005]
    hi = [2 * cmax, 4 * cmax, v.max() + 5.0, 5.0]

    def model(x):
        return csteps(v, x[0], 0.0, 0.0, 1.0, x[1], x[2], x[3])

    def resid(x):
        return (model(x) - c) / cmax

    r = solve(resid, x0, lo, hi)
    p = dict(c0=r.x[0], c1=0.0, v1=0.0, s1=1.0, c2=r.x[1], v2=r.x[2], s2=r.x[3])
    return p, float(np.abs(resid(r.x)).max())


def fit_cjunc(v, c):
    """cj0, pb and mj of a reverse-biased junction (v >= 0). Returns (dict, worst relative error)."""
    v, c = np.asarray(v, dtype=float), np.asarray(c, dtype=float)
    if len(v) < 4:
        raise FitError(f"fit_cjunc: {len(v)} points")
    if np.any(c <= 0):
        raise FitError("fit_cjunc: a capacitance is not positive")
    if np.any(v < 0):
        raise FitError("fit_cjunc: a forward-biased point")

    def resid(x):
        return cjunc(v, *x) / c - 1.0

    r = solve(resid, [c[0], 0.8, 0.4], [0.0, 0.1, 0.01], [10 * c.max(), 5.0, 0.95])
    return dict(cj0=r.x[0], pb=r.x[1], mj=r.x[2]), float(np.abs(resid(r.x)).max())


def trip_model(rail, ka, nmos, pmos, w_pa, w_na, r_t, ut):
    """INV_A's trip at one rail: the a where trig sits at half the rail, or None if there is none
    (MPA can't lift trig to half the rail against RT with a at 0 V)."""
    half = rail / 2.0

    def f(a):
        up = w_pa * mos_current(pmos, rail - a, rail - half, ut)
        down = ka * w_na * mos_current(nmos, a, half, ut) + half / r_t
        return float(up - down)

    if f(0.0) <= 0 or f(rail) >= 0:
        return None
    return brentq(f, 0.0, rail, xtol=1e-6)


def fit_trip(rails, trips, nmos, pmos, w_pa, w_na, r_t, ut):
    """INV_A's NMOS factor ka from its measured trips (trip < 0: none at that rail).
    Returns (ka, worst trip error in volts over the rails that trip)."""
    rails, trips = np.asarray(rails, dtype=float), np.asarray(trips, dtype=float)
    ok = trips > 0
    if ok.sum() < 3:
        raise FitError(f"fit_trip: {ok.sum()} rails with a trip")

    def cost(logk):
        total = 0.0
        for r, t in zip(rails[ok], trips[ok]):
            m = trip_model(r, math.exp(logk), nmos, pmos, w_pa, w_na, r_t, ut)
            total += (r if m is None else m - t) ** 2
        return total

    grid = np.linspace(math.log(0.05), math.log(20.0), 121)
    costs = [cost(x) for x in grid]
    i = int(np.argmin(costs))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
    for _ in range(40):  # golden-section refinement
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if cost(m1) < cost(m2):
            hi = m2
        else:
            lo = m1
    ka = math.exp(0.5 * (lo + hi))
    worst = 0.0
    for r, t in zip(rails[ok], trips[ok]):
        m = trip_model(r, ka, nmos, pmos, w_pa, w_na, r_t, ut)
        worst = max(worst, r if m is None else abs(m - t))
    return ka, worst
