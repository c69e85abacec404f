"""Olas loop model: the charge-pump PLL's linear equations.

The loop (architecture, Loop design):

    G(s) = (Icp / 2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s T)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2)
    T    = Tref / 2 + t_div

Icp in A, R in ohm, C in F, Kvco in Hz/V, so G is in rad/rad.  exp(-s T) is
the PFD's sampling (half a reference period, the zero-order hold's mean
delay) plus the divider's delay.  The closed-loop phase transfer, normalised
to 1 at DC, is H(s) = G / (1 + G).

The phase-step settling is taken from a sampled-data simulation of the same
linear loop: one pump pulse a reference cycle, Icp for exactly the edge
offset, between the reference and the divided edge, into the filter and the
VCO's excess phase, propagated exactly (matrix exponential) between edges.
This is the linear loop with its real sampling, with no further delay
approximation.

NumPy and SciPy only.  Call loop_figures() for a dict of figures and
step_gap_pct() to set a measured step response against the model's; run
the file to print the design values at 3.84 and 4.00 GHz as `name = value`.
"""
import os
import re

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

# Design values (architecture, Loop design; typical corner).
DESIGN = dict(icp=140e-6, r=9.6e3, c1=54e-12, c2=1.5e-12, kvco=300e6, n=32)
# Reference per mode (architecture, Frequency plan) and the divider's delay
# budget (architecture, Blocks and ports: divider delay <= 0.6 ns).
MODES = {"3840": 120e6, "4000": 125e6}
T_DIV = 0.6e-9


# ---- open and closed loop -------------------------------------------------

def filter_z(s, r, c1, c2):
    """Loop filter impedance Z(s) seen by the pump, in ohm."""
    cs = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))


def open_loop(f, icp, r, c1, c2, kvco, n, fref, t_div):
    """G(j 2 pi f), the open-loop phase gain with the sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    t = 0.5 / fref + t_div
    return (icp / (2 * np.pi)) * filter_z(s, r, c1, c2) \
        * (2 * np.pi * kvco) / (n * s) * np.exp(-s * t)


def closed_loop(f, *args):
    """H(j 2 pi f) = G / (1 + G), reference phase to divided phase (DC = 1)."""
    g = open_loop(f, *args)
    return g / (1 + g)


# ---- frequency-domain figures ---------------------------------------------

def _log_root(fun, f_lo, f_hi):
    """Root of fun on [f_lo, f_hi], searched on log f."""
    return np.exp(brentq(lambda x: fun(np.exp(x)), np.log(f_lo), np.log(f_hi),
                         xtol=1e-12))


def frequency_figures(icp, r, c1, c2, kvco, n, fref, t_div):
    """Crossover, phase margin, -3 dB bandwidth and peaking of the loop."""
    args = (icp, r, c1, c2, kvco, n, fref, t_div)
    f = np.logspace(3, np.log10(fref / 2), 4000)
    g = np.abs(open_loop(f, *args))
    # crossover: |G| = 1 (|G| falls monotonically here)
    i = np.nonzero(g < 1)[0][0]
    fc = _log_root(lambda x: np.abs(open_loop(x, *args)) - 1, f[i - 1], f[i])
    pm = 180 + np.degrees(np.angle(open_loop(fc, *args)))
    # peaking: the maximum of |H|, refined on log f
    h = np.abs(closed_loop(f, *args))
    j = int(np.argmax(h))
    lo, hi = np.log(f[max(j - 1, 0)]), np.log(f[min(j + 1, len(f) - 1)])
    best = minimize_scalar(lambda x: -np.abs(closed_loop(np.exp(x), *args)),
                           bounds=(lo, hi), method="bounded",
                           options={"xatol": 1e-9})
    peak = max(-best.fun, 1.0)
    f_peak = float(np.exp(best.x))
    # -3 dB bandwidth: where |H| falls through 1/sqrt(2) above the peak
    k = j + np.nonzero(h[j:] < 1 / np.sqrt(2))[0][0]
    bw = _log_root(lambda x: np.abs(closed_loop(x, *args)) - 1 / np.sqrt(2),
                   f[k - 1], f[k])
    return dict(fc_mhz=fc / 1e6, pm_deg=pm, bw_mhz=bw / 1e6,
                peaking_db=20 * np.log10(peak), f_peak_mhz=f_peak / 1e6,
                zero_mhz=1 / (2 * np.pi * r * c1) / 1e6,
                pole_mhz=1 / (2 * np.pi * r * c1 * c2 / (c1 + c2)) / 1e6)


# ---- sampled-data phase-step response -------------------------------------

def _propagators(r, c1, c2, kvco, dt, i_in):
    """Exact state transition over dt with a constant pump current i_in.

    State x = [v1, v2, psi]: v1 on C1 (behind R), v2 = vctrl on C2, psi the
    VCO's excess phase in cycles (d psi/dt = Kvco v2), all as deviations
    from lock.
    """
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2), 0.0],
                  [0.0, kvco, 0.0]])
    b = np.array([0.0, 1 / c2, 0.0])
    m = np.zeros((4, 4))
    m[:3, :3] = a
    m[:3, 3] = b * i_in
    e = expm(m * dt)
    return e[:3, :3], e[:3, 3]


def step_response(icp, r, c1, c2, kvco, n, fref, t_div, step=0.5e-9,
                  cycles_before=20, cycles_after=800):
    """Edge offset (t_fb - t_ref, s) cycle by cycle for a reference step.

    The reference edges move `step` later from cycle `cycles_before` on.
    Each cycle runs from half a period before its nominal edge to half a
    period after; the pump is on for |offset| between the two edges (up if
    the reference comes first).  The divided edge is advanced by the VCO's
    excess phase at (edge - t_div): t_fb = t_nom - psi / f_vco.
    Returns (t_nom, offset, d_ref) arrays.
    """
    tref = 1 / fref
    f_vco = n * fref
    a_half, _ = _propagators(r, c1, c2, kvco, tref / 2 - t_div, 0.0)
    ncyc = cycles_before + cycles_after
    x = np.zeros(3)
    t_nom = np.arange(ncyc) * tref
    d_ref = np.where(np.arange(ncyc) >= cycles_before, step, 0.0)
    off = np.zeros(ncyc)
    cache = {}

    def prop(dt, i_in):
        key = (round(dt * 1e18), i_in)
        if key not in cache:
            cache[key] = _propagators(r, c1, c2, kvco, dt, i_in)
        return cache[key]

    for k in range(ncyc):
        # sample the VCO phase at the divided edge, t_div before it
        psi = (a_half @ x)[2]
        t_fb = -psi / f_vco          # relative to the nominal edge
        t_ref = d_ref[k]
        off[k] = t_fb - t_ref
        start = min(t_fb, t_ref) + tref / 2
        width = abs(off[k])
        i_in = icp if off[k] > 0 else -icp
        for dt, cur in ((start, 0.0), (width, i_in),
                        (tref - start - width, 0.0)):
            if dt > 0:
                a, bu = prop(dt, cur)
                x = a @ x + bu
    return t_nom, off, d_ref


def settling(t_nom, off, d_ref, band=5e-12):
    """Time from the first reference edge after the step until the offset
    stays within `band` of its settled value (the mean of the last 20
    cycles); also the largest excursion past the settled value on the far
    side of the step (overshoot), as a share of the step."""
    k0 = int(np.nonzero(d_ref > 0)[0][0])
    settled = off[-20:].mean()
    dev = np.abs(off - settled)
    out = np.nonzero(dev[k0:] > band)[0]
    k_last = k0 + out[-1]
    t_settle = t_nom[k_last + 1] - t_nom[k0]
    step = d_ref[k0]
    overshoot = max(0.0, (off[k0:] - settled).max()) / step
    return t_settle, overshoot, settled


def step_gap_pct(offsets, k_step, icp, r, c1, c2, kvco, n, fref, t_div,
                 step=0.5e-9):
    """Largest gap between a measured phase-step response and the model's.

    offsets: edge offsets t_fb - t_ref (s), one a reference cycle, from a
    loop run whose reference moved `step` later from cycle k_step on.  The
    measured response is taken relative to its mean over the 20 cycles
    before the step; the gap is in percent of the step, over the cycles
    after it.
    """
    offsets = np.asarray(offsets, dtype=float)
    after = offsets[k_step:] - offsets[k_step - 20:k_step].mean()
    _, off, _ = step_response(icp, r, c1, c2, kvco, n, fref, t_div,
                              step=step, cycles_before=20,
                              cycles_after=len(after))
    return 100 * np.max(np.abs(after - off[20:])) / step



# ---- band search as the logic runs it --------------------------------------

PKG = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                   "rtl", "olas_pkg.sv")


def rtl_params(path=PKG):
    """The logic's constants (localparam int unsigned NAME = VALUE;)."""
    with open(path) as f:
        text = f.read()
    found = dict(re.findall(r"localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)\s*;", text))
    if not found:
        raise ValueError(f"{path}: no localparam found")
    return {name: int(value) for name, value in found.items()}


def read_code_table(path):
    """A vco bench code table: (vctrl in V, f in Hz with one row a code).

    The table's header line lists the vctrl points as vc=VALUE; each data
    row is the code followed by one frequency in MHz a vctrl point (extra
    columns after those are ignored).
    """
    vcs, rows = None, {}
    with open(path) as f:
        for line in f:
            if line.startswith("#"):
                points = re.findall(r"vc=([0-9.]+)", line)
                if points:
                    vcs = [float(v) for v in points]
                continue
            parts = line.split()
            if parts:
                if vcs is None:
                    raise ValueError(f"{path}: data before the vctrl header")
                rows[int(parts[0])] = [float(x) * 1e6 for x in parts[1:1 + len(vcs)]]
    if sorted(rows) != list(range(16)) or any(len(r) != len(vcs) for r in rows.values()):
        raise ValueError(f"{path}: expected 16 codes of {len(vcs or [])} points")
    return np.array(vcs), np.array([rows[k] for k in range(16)])


def vco_frequency(table, code, vctrl):
    """VCO frequency (Hz) of a code at vctrl, linear between table points."""
    vcs, f = table
    return float(np.interp(vctrl, vcs, f[code]))


def search_cycles(params):
    """Reference cycles of a whole band search: four decisions and the
    neighbour's window, each after its settling gap."""
    return (2 * (params["W_COARSE"] + params["W_GAP"])
            + 3 * (params["W_FINE"] + params["W_GAP"]))


def window_count(f_vco, fref, window, n_div):
    """fb rising edges counted in `window` reference cycles."""
    return int(np.floor(window * f_vco / (n_div * fref)))


def band_search(count, params):
    """The logic's band search on a counter: count(code, window) gives the
    fb edges of that code over `window` reference cycles at vmid.

    Code 0 is the highest frequency.  Four decisions MSB first keep a bit
    while its trial code still counts at least the window; the fifth window
    measures the other code of the pair (c, c + 1) and the loop keeps the
    one whose count lies nearer the window.  search_fail is raised when an
    end code, measured, leaves the target outside the band.
    Returns (code, search_fail).
    """
    code, last, counts = 0, None, {}
    for bit, window in ((3, params["W_COARSE"]), (2, params["W_COARSE"]),
                        (1, params["W_FINE"]), (0, params["W_FINE"])):
        trial = code | (1 << bit)
        n = count(trial, window)
        last = (trial, n)
        if n >= window:
            code = trial
    w = params["W_FINE"]
    counts[last[0]] = last[1]
    if code == 15 and last[0] == 15:
        return 15, last[1] > w
    other = code + 1 if last[0] == code else code
    counts[other] = count(other, w)
    if code == 0 and counts[0] < w:
        return 0, True
    pair = (code, code + 1)
    best = min(pair, key=lambda c: (abs(counts[c] - w), c))
    return best, False

# ---- the API ---------------------------------------------------------------

def loop_figures(icp, r, c1, c2, kvco, n, fref, t_div, step=0.5e-9,
                 band=5e-12, cycles_after=800):
    """All loop figures for one set of values (SI units, Kvco in Hz/V).

    Returns a dict: fc_mhz, pm_deg, bw_mhz, peaking_db, f_peak_mhz,
    zero_mhz, pole_mhz, settle_us (phase step `step` to within `band` of
    the settled value, the mean of the last 20 of `cycles_after` cycles,
    sampled-data), overshoot_pct, icp_r_v.
    """
    fig = frequency_figures(icp, r, c1, c2, kvco, n, fref, t_div)
    t_nom, off, d_ref = step_response(icp, r, c1, c2, kvco, n, fref, t_div,
                                      step=step, cycles_after=cycles_after)
    t_settle, over, _ = settling(t_nom, off, d_ref, band)
    fig.update(settle_us=t_settle * 1e6, overshoot_pct=100 * over,
               icp_r_v=icp * r)
    return {name: float(value) for name, value in fig.items()}


def main():
    for mode, fref in MODES.items():
        fig = loop_figures(fref=fref, t_div=T_DIV, **DESIGN)
        for name, value in fig.items():
            print(f"{name}_{mode} = {value:.6g}")
    # The behavioural loop's conditions (loop_behav bench): 4.00 GHz, a
    # divider with no delay, 250 cycles after the step with the settled
    # value taken over the last 20 of them, as the deck takes it.
    fig = loop_figures(fref=125e6, t_div=0.0, cycles_after=250, **DESIGN)
    print(f"settle_us_4000_behav = {fig['settle_us']:.6g}")
    print(f"overshoot_pct_4000_behav = {fig['overshoot_pct']:.6g}")


if __name__ == "__main__":
    main()
