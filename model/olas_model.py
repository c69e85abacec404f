import math
import os
import re

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

# DESIGN VALUES, TYPICAL CORNER
DESIGN = dict(icp=140e-6, r=9.6e3, c1=54e-12, c2=1.5e-12, kvco=300e6, n=32)
MODES = {"3840": 120e6, "4000": 125e6}
T_DIV = 0.6e-9                # divider delay budget
BOLTZMANN = 1.380649e-23

# NOISE ASSUMPTIONS (not measured)
REF_L_10K = -150.0            # reference at 125 MHz: dBc/Hz at 10 kHz
REF_L_FLOOR = -160.0          # its floor
REF_SLOPE = -20.0             # dB/decade from 10 kHz down to the floor
DIV_EDGE_JITTER = 100e-15     # fb edge, rms, white
BUF_EDGE_JITTER = 50e-15      # output buffer, rms, white, additive
BAND = (10e3, 60e6)           # jitter integration
GRID_POINTS = 1500

# LOCK TIME
LOCK_BAND = 5e-12
PHASES = 16                   # starting ref-fb phases tried at CLOSE
SETTLE_CYCLES = 1200          # sampled-data run after CLOSE


# OPEN AND CLOSED LOOP

def filter_z(s, r, c1, c2):
    """Filter impedance seen by the pump, in ohm."""
    cs = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))


def open_loop(f, icp, r, c1, c2, kvco, n, fref, t_div):
    """G(j 2 pi f) = (Icp/2 pi) Z(s) (2 pi Kvco/(N s)) exp(-s T),
    T = Tref/2 + t_div: the PFD's sampling as a zero-order hold's mean delay
    plus the divider."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    t = 0.5 / fref + t_div
    return (icp / (2 * np.pi)) * filter_z(s, r, c1, c2) \
        * (2 * np.pi * kvco) / (n * s) * np.exp(-s * t)


def closed_loop(f, *args):
    """H = G / (1 + G), reference phase to divided phase (1 at DC)."""
    g = open_loop(f, *args)
    return g / (1 + g)


# FREQUENCY-DOMAIN FIGURES

def _log_root(fun, f_lo, f_hi):
    return np.exp(brentq(lambda x: fun(np.exp(x)), np.log(f_lo), np.log(f_hi),
                         xtol=1e-12))


def frequency_figures(icp, r, c1, c2, kvco, n, fref, t_div):
    """Crossover, phase margin, -3 dB bandwidth and peaking of the loop."""
    args = (icp, r, c1, c2, kvco, n, fref, t_div)
    f = np.logspace(3, np.log10(fref / 2), 4000)
    g = np.abs(open_loop(f, *args))
    below = np.nonzero(g < 1)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the open-loop gain does not cross 1 between 1 kHz and fref/2")
    i = below[0]
    fc = _log_root(lambda x: np.abs(open_loop(x, *args)) - 1, f[i - 1], f[i])
    pm = 180 + np.degrees(np.angle(open_loop(fc, *args)))

    # peaking: the largest |H|, refined on log f
    h = np.abs(closed_loop(f, *args))
    j = int(np.argmax(h))
    lo, hi = np.log(f[max(j - 1, 0)]), np.log(f[min(j + 1, len(f) - 1)])
    best = minimize_scalar(lambda x: -np.abs(closed_loop(np.exp(x), *args)),
                           bounds=(lo, hi), method="bounded",
                           options={"xatol": 1e-9})
    peak = max(-best.fun, 1.0)
    f_peak = float(np.exp(best.x))

    # -3 dB: where |H| falls through 1/sqrt(2) above the peak
    under = np.nonzero(h[j:] < 1 / np.sqrt(2))[0]
    if not len(under):
        raise ValueError("the closed loop does not fall to -3 dB below fref/2")
    k = j + under[0]
    bw = _log_root(lambda x: np.abs(closed_loop(x, *args)) - 1 / np.sqrt(2),
                   f[k - 1], f[k])
    return dict(fc_mhz=fc / 1e6, pm_deg=pm, bw_mhz=bw / 1e6,
                peaking_db=20 * np.log10(peak), f_peak_mhz=f_peak / 1e6,
                zero_mhz=1 / (2 * np.pi * r * c1) / 1e6,
                pole_mhz=1 / (2 * np.pi * r * c1 * c2 / (c1 + c2)) / 1e6)


# SAMPLED-DATA PHASE-STEP RESPONSE

def _propagators(r, c1, c2, kvco, dt, i_in):
    """Exact transition over dt with a constant pump current: state
    [v1 on C1, v2 = vctrl on C2, psi the VCO's excess phase in cycles]."""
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
    """Edge offset t_fb - t_ref cycle by cycle for a reference that moves
    `step` later from cycle `cycles_before` on.  Each cycle runs from half
    a period before its nominal edge to half a period after; the pump is on
    for |offset| between the edges, and the divided edge is advanced by the
    VCO's excess phase at (edge - t_div).  Returns (t_nom, offset, d_ref)."""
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
        psi = (a_half @ x)[2]
        t_fb = -psi / f_vco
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


def settling(t_nom, off, d_ref, band=LOCK_BAND, settled=None):
    """Time from the first reference edge after the step until the offset
    stays within `band` of its settled value, the overshoot past it as a
    share of the step, and that settled value.  The settled value is the
    run's final offset unless given; the run must be long enough for it."""
    t_nom, off, d_ref = (np.asarray(x, float) for x in (t_nom, off, d_ref))
    moved = np.nonzero(d_ref != 0)[0]
    if not len(moved):
        raise ValueError("no reference step in the run")
    k0 = int(moved[0])
    settled = off[-1] if settled is None else settled
    out = np.nonzero(np.abs(off[k0:] - settled) > band)[0]
    if len(out) and k0 + out[-1] == len(off) - 1:
        raise ValueError("the offset is still outside its band at the end of the run")
    t_settle = t_nom[k0 + out[-1] + 1] - t_nom[k0] if len(out) else 0.0
    step = d_ref[k0]
    overshoot = max(0.0, float(np.max((off[k0:] - settled) * np.sign(step)))) / abs(step)
    return t_settle, overshoot, settled


def step_gap_pct(offsets, k_step, icp, r, c1, c2, kvco, n, fref, t_div,
                 step=0.5e-9):
    """Largest gap between a measured phase-step response and the model's,
    in percent of the step: offsets t_fb - t_ref (s) a reference cycle from
    a run whose reference moved `step` later from cycle k_step on, taken
    relative to their mean over the 20 cycles before it."""
    offsets = np.asarray(offsets, dtype=float)
    if k_step < 20 or len(offsets) <= k_step:
        raise ValueError(f"step at cycle {k_step} of {len(offsets)}: 20 cycles before it are needed")
    after = offsets[k_step:] - offsets[k_step - 20:k_step].mean()
    _, off, _ = step_response(icp, r, c1, c2, kvco, n, fref, t_div,
                              step=step, cycles_before=20,
                              cycles_after=len(after))
    return 100 * np.max(np.abs(after - off[20:])) / step


# NOISE

def offsets(band=BAND, points=GRID_POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def integrate_psd(f, s):
    """Integral of a positive spectrum sampled on increasing f, exact for a
    power law between samples."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if len(f) < 2 or len(f) != len(s) or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise ValueError("spectrum: need increasing offsets and positive values of equal length")
    r = f[1:] / f[:-1]
    a = np.log(s[1:] / s[:-1]) / np.log(r)
    near = np.abs(a + 1) < 1e-9
    part = np.where(near, s[:-1] * f[:-1] * np.log(r),
                    s[:-1] * f[:-1] / np.where(near, 1, a + 1) * (r ** (a + 1) - 1))
    return float(part.sum())


def jitter_s(f, l_dbc, f0):
    """rms jitter of a phase-noise spectrum L(f) in dBc/Hz:
    sqrt(2 * integral of L) / (2 pi f0)."""
    if not f0 > 0:
        raise ValueError("jitter: the carrier frequency must be positive")
    return math.sqrt(2 * integrate_psd(f, 10 ** (np.asarray(l_dbc, float) / 10))) / (2 * np.pi * f0)


def to_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided phase spectrum in rad^2/Hz."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def reference_l(f):
    """Assumed reference phase noise at 125 MHz, dBc/Hz."""
    f = np.asarray(f, float)
    close = REF_L_10K + REF_SLOPE * np.log10(f / 1e4)
    return 10 * np.log10(10 ** (close / 10) + 10 ** (REF_L_FLOOR / 10))


def folded_pump_psd(f, noise_f, noise_s, duty, fref):
    """Pump current noise reaching the filter, one-sided A^2/Hz at offsets
    f: the both-on output noise S(f) gated by a pulse train of this duty at
    fref, so sum_k |c_k|^2 S(|f - k fref|) with c_k = duty sinc(k duty).
    S is interpolated on log-log and held flat outside its span."""
    if not 0 < duty < 1:
        raise ValueError(f"pump duty {duty} outside (0, 1)")
    nf, ns = np.asarray(noise_f, float), np.asarray(noise_s, float)
    if len(nf) < 2 or np.any(ns <= 0):
        raise ValueError("pump noise: need two or more positive points")
    lf, ls = np.log(nf), np.log(ns)
    kmax = int(np.ceil(20 / duty))
    k = np.arange(-kmax, kmax + 1)
    weight = (duty * np.sinc(k * duty)) ** 2
    f = np.asarray(f, float)
    shifted = np.abs(f[:, None] - k[None, :] * fref)
    shifted = np.clip(shifted, nf[0], nf[-1])
    s = np.exp(np.interp(np.log(shifted), lf, ls))
    return (s * weight[None, :]).sum(axis=1)


def noise_sources(f, loop, f0, l_vco, pump_f, pump_s, t_on, temp_c,
                  div_jitter=DIV_EDGE_JITTER, buf_jitter=BUF_EDGE_JITTER,
                  ref_l=None):
    """Output phase noise at the VCO by source, dBc/Hz at offsets f.

    loop: dict icp, r, c1, c2, kvco, n, fref, t_div (C2 with the VCO's own
    load).  l_vco: the free-running VCO, dBc/Hz at f.  pump_f, pump_s: the
    pump's both-on output current noise (A^2/Hz).  t_on: the PFD's reset
    pulse, the share of the cycle that the noise flows.
    """
    g = open_loop(f, **loop)
    h = g / (1 + g)
    e = 1 / (1 + g)
    n, fref, icp = loop["n"], loop["fref"], loop["icp"]
    r, c1, c2, kvco = loop["r"], loop["c1"], loop["c2"], loop["kvco"]
    s = 2j * np.pi * f
    out = {}
    out["vco"] = np.asarray(l_vco, float) + to_dbc(2 * np.abs(e) ** 2)
    s_i = folded_pump_psd(f, pump_f, pump_s, t_on * fref, fref)
    out["pump"] = to_dbc(s_i * (2 * np.pi / icp) ** 2 * np.abs(n * h) ** 2)
    tr = (c1 / (c1 + c2)) / (1 + s * r * c1 * c2 / (c1 + c2))
    s_v = 4 * BOLTZMANN * (temp_c + 273.15) * r
    out["filter_r"] = to_dbc(s_v * np.abs(tr) ** 2 * (kvco / f) ** 2 * np.abs(e) ** 2)
    ref = reference_l(f) if ref_l is None else ref_l
    out["reference"] = np.asarray(ref, float) + to_dbc(2 * np.abs(n * h) ** 2)
    s_div = (2 * np.pi * fref) ** 2 * 2 * div_jitter ** 2 / fref
    out["divider"] = to_dbc(s_div * np.abs(n * h) ** 2)
    s_buf = (2 * np.pi * f0) ** 2 * 2 * buf_jitter ** 2 / f0
    out["outbuf"] = to_dbc(np.full(len(f), s_buf))
    return out


def jitter_budget(f, sources, f0):
    """rms jitter of each source and of their sum over f, in seconds."""
    each = {name: jitter_s(f, l, f0) for name, l in sources.items()}
    each["total"] = math.sqrt(sum(j ** 2 for j in each.values()))
    return each


# LOCK TRANSIENT: SAMPLED-DATA LOOP WITH A TRI-STATE PFD

class _Loop:
    """Filter and VCO state between PFD events, advanced exactly for a
    constant pump current.  q = C1 v1 + C2 v2, vd = v2 - v1 (deviations
    from the lock point), psi the VCO's excess phase in cycles."""

    def __init__(self, r, c1, c2, kvco):
        self.c1, self.c2, self.kvco = c1, c2, kvco
        self.ct = c1 + c2
        self.tau = r * c1 * c2 / self.ct

    def advance(self, state, i, dt):
        q, vd, psi = state
        tau, c1, c2 = self.tau, self.c1, self.c2
        em = -math.expm1(-dt / tau)
        vd1 = vd * (1 - em) + (i * tau / c2) * em
        psi1 = psi + self.kvco / self.ct * (
            q * dt + 0.5 * i * dt * dt + c1 * (vd * tau * em + (i * tau / c2) * (dt - tau * em)))
        return (q + i * dt, vd1, psi1)

    def vctrl(self, state):
        q, vd, _ = state
        return (q + self.c1 * vd) / self.ct


def static_offset(icp_up, icp_dn, t_on, fref=125e6, leak=0.0):
    """Settled t_fb - t_ref of the tri-state PFD and pump: the offset at
    which a cycle's charge is zero with both sources on for t_on and a
    leakage current out of the filter."""
    q = (icp_up - icp_dn) * t_on - leak / fref
    return -q / icp_up if q < 0 else -q / icp_dn


def phase_transient(icp_up, icp_dn, r, c1, c2, kvco, n, fref, t_div, t_on,
                    df0, theta0, cycles=SETTLE_CYCLES, leak=0.0, drift=None):
    """The loop from CLOSE: vctrl and C1 at vmid, where the VCO runs df0
    off the target, the PFD reset, fb's first divided edge theta0 of a
    reference period after CLOSE (plus t_div), the first reference edge one
    period after CLOSE.  The PFD is tri-state: an edge sets its output, the
    second sets the other and both stay on for t_on; an edge during the
    reset is lost.  drift = (a, tau) adds a frequency a exp(-t/tau) from
    CLOSE on, which the loop does not control (the VCO's rail as it
    settles).  Returns (ref edge times, t_fb - t_ref of the nearest fb edge
    to each, fb edge times)."""
    loop = _Loop(r, c1, c2, kvco)
    f_t = n * fref
    tref = 1 / fref
    state = (loop.ct * df0 / kvco, 0.0, 0.0)
    phi0 = -theta0 * n
    m_next = math.ceil(phi0 / n - 1e-12)
    t = 0.0
    up = dn = False
    reset_end = None
    pending = None
    k_ref = 1
    t_end = (cycles + 0.5) * tref
    ref_times, fb_times = [], []

    a_drift, tau_drift = drift if drift is not None else (0.0, math.inf)

    def phase(st, tt):
        extra = a_drift * (tt if math.isinf(tau_drift) else tau_drift * -math.expm1(-tt / tau_drift))
        return phi0 + f_t * tt + st[2] + extra

    while t < t_end:
        i = -leak
        if up and dn:
            i += icp_up - icp_dn
        elif up:
            i += icp_up
        elif dn:
            i -= icp_dn
        t_ref = k_ref * tref
        events = [t_ref] + [x for x in (pending, reset_end) if x is not None]
        t_evt = min(events)
        target = n * m_next
        s_evt = loop.advance(state, i, t_evt - t)
        if phase(s_evt, t_evt) >= target:
            t0, s0 = t, state
            t_c = brentq(lambda x: phase(loop.advance(s0, i, x - t0), x) - target, t0, t_evt,
                         xtol=1e-16, rtol=1e-15)
            state, t = loop.advance(s0, i, t_c - t0), t_c
            if pending is not None:
                raise ValueError("two divided edges within the divider's delay")
            pending = t_c + t_div
            m_next += 1
            continue
        state, t = s_evt, t_evt
        if reset_end is not None and t_evt == reset_end:
            up = dn = False
            reset_end = None
            continue
        in_reset = reset_end is not None
        if t_evt == t_ref:
            ref_times.append(t)
            k_ref += 1
            if not in_reset:
                up = True
        else:
            fb_times.append(t)
            pending = None
            if not in_reset:
                dn = True
        if up and dn and not in_reset:
            reset_end = t + t_on

    ref_times, fb_times = np.array(ref_times), np.array(fb_times)
    if len(fb_times) < 2:
        raise ValueError("fewer than two divided edges in the lock run")
    j = np.clip(np.searchsorted(fb_times, ref_times), 1, len(fb_times) - 1)
    nearer = np.where(np.abs(fb_times[j - 1] - ref_times) <= np.abs(fb_times[j] - ref_times), j - 1, j)
    return ref_times, fb_times[nearer] - ref_times, fb_times


def settle_time(times, offset, settled, band=LOCK_BAND):
    """First sample time after which every offset stays within band of the
    settled value; infinite if the last sample is outside it."""
    times, offset = np.asarray(times, float), np.asarray(offset, float)
    if len(times) != len(offset) or len(times) < 2:
        raise ValueError("settle_time: need matching times and offsets")
    out = np.nonzero(np.abs(offset - settled) > band)[0]
    if not len(out):
        return float(times[0])
    if out[-1] == len(times) - 1:
        return math.inf
    return float(times[out[-1] + 1])


def worst_settling(runs):
    """The run with the longest settling; an unsettled run before any
    settled one."""
    runs = list(runs)
    if not runs:
        raise ValueError("no lock runs to compare")
    return max(runs, key=lambda run: (not run.get("settled", True), run["settle_s"]))


def lock_settling(icp_up, icp_dn, r, c1, c2, kvco, n, fref, t_div, t_on, df_landing,
                  phases=PHASES, cycles=SETTLE_CYCLES, band=LOCK_BAND, leak=0.0, drift=None):
    """Worst settling from CLOSE to within band of the settled offset, over
    both signs of the landing error df_landing (Hz at vmid) and `phases`
    starting phases, with the rail's drift (phase_transient) if given.  The settled offset is the loop's own (static_offset);
    a run that does not end on it is run four times longer, and one that
    still does not is reported unsettled with its run's length as a lower
    bound.  Returns dict settle_s, settled (bool), worst_df_hz,
    worst_phase, slips (cycles slipped in that run), settled_s."""
    settled = static_offset(icp_up, icp_dn, t_on, fref, leak)
    runs = []
    for df0 in (df_landing, -df_landing):
        for theta0 in np.arange(phases) / phases:
            for length in (cycles, 4 * cycles):
                times, off, fb = phase_transient(icp_up, icp_dn, r, c1, c2, kvco, n, fref, t_div,
                                                 t_on, df0, theta0, length, leak, drift)
                done = np.max(np.abs(off[-20:] - settled)) <= 0.5e-12
                if done:
                    break
            t_s = settle_time(times, off, settled, band) if done else float(times[-1])
            runs.append(dict(settle_s=t_s, settled=bool(done), worst_df_hz=df0,
                             worst_phase=float(theta0), slips=abs(len(fb) - len(times)),
                             settled_s=settled))
    return worst_settling(runs)


def lock_time(ready_s, settle_s, fref, params):
    """Reset release to lock: bias ready, the VCO state, the search, the
    sequencer's own cycles and the loop's settling from CLOSE."""
    tref = 1 / fref
    parts = dict(ready=ready_s, vco_wait=startup_schedule(params)["search"] * tref,
                 search=search_cycles(params) * tref, sequencer=sequencer_cycles() * tref,
                 settle=settle_s)
    return sum(parts.values()), parts


# THE VCO'S RAIL FROM RESET
# L1's tap follows a filtered replica, which settles for microseconds after
# en_vco. The VCO then runs slope * (v(t) - v_final) off its settled
# frequency, v(t) being the filter's node from en_bias (t = 0) on.

def rail_offset(rail, t):
    """Frequency excess (Hz) of the VCO at t (s from en_bias) from its
    rail: rail = dict(t, v, v_final, slope, tau), the filter node's
    waveform, its final value and the VCO's slope in Hz/V, and the time
    constant that extends the waveform past its end."""
    t = np.asarray(t, float)
    ts, vs = np.asarray(rail["t"], float), np.asarray(rail["v"], float)
    if len(ts) < 2 or len(ts) != len(vs) or not np.all(np.diff(ts) > 0):
        raise ValueError("rail waveform: times not rising or columns of unequal length")
    error = np.interp(t, ts, vs) - rail["v_final"]
    past = t > ts[-1]
    if np.any(past):
        error = np.where(past, (vs[-1] - rail["v_final"]) * np.exp(-(t - ts[-1]) / rail["tau"]), error)
    return rail["slope"] * error


def rail_window_mean(rail, t0, t1, points=64):
    """The rail's mean frequency excess over [t0, t1] (Hz)."""
    if not t1 > t0:
        raise ValueError("rail window: its close is not after its open")
    return float(np.mean(rail_offset(rail, np.linspace(t0, t1, points))))


def search_windows(params):
    """The search's five count windows, (open, close) in reference cycles
    after en_vco."""
    t_open, out = startup_schedule(params)["open"], []
    for step in range(5):
        width = params["W_COARSE"] if step < 2 else params["W_FINE"]
        out.append((t_open, t_open + width))
        t_open += width + params["W_GAP"]
    return out


def rail_drift(rail, t_vco, fref, params, tau):
    """What the rail does to the search and the settling: the mean excess
    of each search window (Hz, en_vco at t_vco s from en_bias) and the
    drift (a, tau) at CLOSE for phase_transient."""
    tref = 1 / fref
    means = [rail_window_mean(rail, t_vco + a * tref, t_vco + b * tref) for a, b in search_windows(params)]
    t_close = t_vco + (startup_schedule(params)["search"] + search_cycles(params)) * tref
    return means, (float(rail_offset(rail, t_close)), tau)


# START-UP SCHEDULE AS THE LOGIC RUNS IT
# The sequencer and the search run on clk_half, one edge every two reference
# cycles, and halve the package's constants (VCO_CYCLES = VCO_WAIT / 2 in
# olas_sequencer, SETTLE_CYCLES = (W_GAP - W_READ) / 2 in olas_search).

def startup_schedule(params):
    """Reference cycles from en_vco to the class switch (vint_c), to the
    search's start and to the opening of its first count window."""
    vco = params["VCO_WAIT"] // 2
    settle = (params["W_GAP"] - params["W_READ"]) // 2
    return {"class_c": 2 * (vco // 2), "search": 2 * vco, "open": 2 * (vco + settle)}


def sequencer_cycles():
    """Reference cycles of the logic outside the bias's ready, the VCO wait,
    the search and the settling: from reset release to en_bias, the
    reference enable (reset synchroniser 2, select synchroniser 2, allowed
    1), clk_half's reset synchroniser (2) and OFF's count (3 clk_half
    cycles); from ready to en_vco, the ready synchroniser (2 clk_half
    cycles). A ready between clk_half edges adds up to two more."""
    to_bias = (2 + 2 + 1) + 2 + 2 * 3
    return to_bias + sequencer_to_vco()


def sequencer_to_vco():
    """Reference cycles from ready to en_vco: the ready synchroniser's two
    clk_half cycles."""
    return 2 * 2


# BAND SEARCH AS THE LOGIC RUNS IT

PKG = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                   "rtl", "olas_pkg.sv")
PKG_NAMES = ("N_DIV", "W_COARSE", "W_FINE", "W_GAP", "W_READ", "VCO_WAIT")


def rtl_params(path=PKG):
    """The logic's constants (localparam int unsigned NAME = VALUE;)."""
    with open(path) as f:
        text = f.read()
    found = dict(re.findall(r"localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)\s*;", text))
    missing = [name for name in PKG_NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no localparam {', '.join(missing)}")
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


def landing_bound(f_mid, code, fref, params):
    """Worst frequency error at vmid that the search can leave: half the
    step to the neighbouring codes plus one count of the fine window."""
    neighbours = [abs(f_mid[code] - f_mid[c]) for c in (code - 1, code + 1) if 0 <= c < len(f_mid)]
    if not np.all(np.isfinite(neighbours)):
        raise ValueError(f"landing bound of code {code}: a neighbour's frequency is not known")
    return 0.5 * max(neighbours) + params["N_DIV"] * fref / params["W_FINE"]


def window_counts(f_vco, fref, window, n_div):
    """The counts a window can give with fb's phase: the floor and the
    ceiling of its exact count."""
    exact = window * f_vco / (n_div * fref)
    if not np.isfinite(exact):
        raise ValueError(f"no count for a frequency of {f_vco}")
    return sorted({int(np.floor(exact)), int(np.ceil(exact))})


def search_outcomes(counts, params):
    """Every (code, search_fail) that the logic's search can end on when a
    window on a code may count any of counts(code, window, step) (step 0
    to 4, the window's place in the search), as band_search decides;
    counts returning nothing ends that branch unanswered."""
    ends = set()
    w = params["W_FINE"]

    def finish(code, last):
        if code == 15 and last[0] == 15:
            ends.add((15, last[1] > w))
            return
        other = code + 1 if last[0] == code else code
        for n in counts(other, w, 4):
            got = {last[0]: last[1], other: n}
            if code == 0 and got[0] < w:
                ends.add((0, True))
            else:
                ends.add((min((code, code + 1), key=lambda c: (abs(got[c] - w), c)), False))

    def decide(code, bit, last):
        if bit < 0:
            finish(code, last)
            return
        window = params["W_COARSE"] if bit >= 2 else params["W_FINE"]
        trial = code | (1 << bit)
        for n in counts(trial, window, 3 - bit):
            decide(trial if n >= window else code, bit - 1, (trial, n))

    decide(0, 3, None)
    return ends


def reachable_codes(f_mid, fref, params, drift=(0.0,) * 5):
    """Codes the search can land on at fref with floor and ceiling counts
    (f_mid: frequency at vmid by code, drift: the VCO's excess in each
    window, Hz); a search_fail end raises."""
    def counts(code, window, step):
        return window_counts(f_mid[code] + drift[step], fref, window, params["N_DIV"])

    ends = search_outcomes(counts, params)
    if any(fail for _, fail in ends):
        raise ValueError(f"the search can end on search_fail at {fref / 1e6:.2f} MHz")
    return sorted(code for code, _ in ends)


def codes_to_measure(f_known, frefs, params):
    """Codes whose frequency the search at any of frefs can still ask for,
    with floor and ceiling counts, given f_known (code: Hz at vmid); once
    none is missing, the neighbours that the landing bound of each
    reachable code needs."""
    missing = set()

    def counts(code, window, fref):
        if code not in f_known:
            missing.add(code)
            return []
        return window_counts(f_known[code], fref, window, params["N_DIV"])

    ends = set()
    for fref in frefs:
        ends |= search_outcomes(lambda c, w, step, fref=fref: counts(c, w, fref), params)
    if missing:
        return sorted(missing)
    near = {c + d for c, _ in ends for d in (-1, 1) if 0 <= c + d < 16}
    return sorted(near - set(f_known))


# FIGURES AT THE DESIGN VALUES

def loop_figures(icp, r, c1, c2, kvco, n, fref, t_div, step=0.5e-9,
                 band=LOCK_BAND, cycles_after=800):
    """Frequency figures and the phase-step settling (to within band of the
    run's final offset) for one set of values, SI units, Kvco in Hz/V."""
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


if __name__ == "__main__":
    main()
