import os
import re
import resource
import sys

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from olas_spice import SimError, adc_pins, level, main, read_wrdata, report, run  # noqa: E402

# TARGETS AND WINDOW
F_LO, F_HI = 3840.0, 4000.0          # MHz
VC_MARGIN = 0.4                      # vctrl window is VC_MARGIN .. vdd - VC_MARGIN
KVCO_OFFSET = 0.2                    # extra vctrl points at the lock codes, from vmid
LOCK_TIE = 2.0                       # MHz: in-deck and waveform readings of a code may differ this much
DRIFT_TEMPS = (-40.0, 27.0, 125.0)

# RUNS
STEP = 5e-12                         # 50 steps a cycle at 4 GHz
POINT = (0.0, 0.3e-9, 2.0e-9)        # kicked point: start, measured from, end
WINDOW = 10e-9                       # settled readings: successive windows at the start-up's step
SETTLE_TOL = 0.5                     # %: the last two windows of a settled reading
SETTLE_DECK = 0.3                    # %: the deck's own estimates, to end a run
WINDOWS_MIN, WINDOWS_MAX = 3, 20
GUARD = 0.5e-9                       # past a window's end, for the crossing that closes it
CLASS_B_WINDOWS = 2                  # the class-B run's first pause, for its current
CURRENT_DECK, CURRENT_MATCH = 0.25, 1.0   # %: class B's current against class C's, in the deck and read
T_DRIFT, T_DRIFT_MEAS = 40e-9, 30e-9   # at the start-up's step, each temperature
LOCK_WINDOWS = int(np.ceil(T_DRIFT / WINDOW - 1e-9))   # the lock run holds the drift window
STEP_START = 12.5e-12                # start-up run: 20 steps a cycle
T_EN, T_CLASS_C = 2e-9, 130e-9       # en rises, then vint_c 128 ns later
T_WINDOW = T_EN + 320e-9             # the search's first count window opens
T_SWITCH = T_WINDOW + 10e-9          # a trial code goes on the bank
T_TRIAL = T_SWITCH + 32e-9           # and settles 4 reference cycles before its window
T_READ = 6e-9                        # span of each frequency reading
T_START = T_TRIAL + T_READ
REFERENCE = (0.0, 10e-9, 16e-9)      # settled points at the start-up's step
CODE_START, CODE_TRIAL = 8, 4        # the reset code, then the trial after it at 4.00 GHz
R_HOLD = 500.0                       # the pump's hold on vctrl and c1 while the search runs
# The kick sets the swing near its settled 0.85 V, and a point reads the
# frequency in the 2 ns after it. Later the swing drifts toward the level
# the loop's state gives at that code (1.1 V at code 4, vdd - 0.4 V, ss
# 125 C) long before the loop pulls it back, and at the top of the window
# the varactors turn 0.3 V of swing into 18 MHz.
KICK = 5.3e-3                        # 0.6 pC differential at 4 GHz
KICK_SLOPE = 4.3                     # the swing a kick leaves rises as f^4.3 (fitted)
# the loops' state that every run takes by .ic from the start-up's settled
# reset code: the tail source's gate, L3's tap regulator (its output and
# its amplifier's) and the tail source's drain on Ct, which take 20-200 ns
# to settle from a DC point
STATE = (("vt", "xv.vt"), ("gb", "xv.gbias"), ("gg", "xv.gg"), ("tr", "xv.tr"))
CARRIED = (f"s{CODE_START}", f"s{CODE_TRIAL}")   # the start-up's states, by suffix
# The table and Kvco points solve their operating point from nodesets
# taken at the reset code's: from zero Newton fails and gmin stepping takes
# about 880 iterations a point against 9. The longer runs keep their own
# deck without nodesets, because at ff -40 C the op's last digits moved
# their steps and M1's conduction by 0.6 points.
NODESET_MIN = 100                    # nodes in a whole operating point
NO_NODESET = ("vcs",)                # between two sources (see the deck)

# every terminal pair of the core devices, varactors and bank switches
_CORE = [("outp", "xv.gn", "xv.tail"), ("outn", "xv.gp", "xv.tail"),
         ("xv.gp", "xv.gn", "xv.tail"), ("xv.gn", "xv.gp", "xv.tail")]
PAIRS = []
for _d, _g, _s in _CORE:
    PAIRS += [("core", _d, _s), ("core", _g, _s), ("core", _g, _d),
              ("core", _d, "0"), ("core", _s, "0"), ("core", _g, "0")]
PAIRS += [("var", f"xv.xcore.gv{s}{k}", "vctrl") for s in "pn" for k in range(1, 5)]
for _k in range(4):
    _p, _n = f"xv.xcore.sb{_k}p", f"xv.xcore.sb{_k}n"
    PAIRS += [("sw", _p, _n), ("sw", f"b{_k}", _p), ("sw", f"b{_k}", _n),
              ("sw", _p, "0"), ("sw", _n, "0")]
GROUPS = ("core", "var", "sw")
CORE_IDS = [f"@m.xv.xcore.xm{k}.msky130_fd_pr__nfet_01v8_lvt[id]" for k in range(1, 5)]


# MEASUREMENTS
def rising_crossings(t, v, t0, t1):
    """Times where v crosses zero going up inside [t0, t1], interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)):
        raise SimError("waveform missing or garbled")
    m = np.where((t[:-1] >= t0) & (t[1:] <= t1) & (v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[m] - v[m] * (t[m + 1] - t[m]) / (v[m + 1] - v[m])


def frequency(t, v, t0, t1, cycles=8):
    """Mean frequency from the rising zero crossings in [t0, t1] (Hz)."""
    x = rising_crossings(t, v, t0, t1)
    if len(x) < cycles + 1:
        raise SimError(f"{len(x)} rising crossings in the window, need {cycles + 1}")
    return (len(x) - 1) / (x[-1] - x[0])


def _extreme(t, v, k):
    """Peak of v near sample k from a parabola through it and its
    neighbours (20 samples a cycle leave a sampled peak 1 % low)."""
    if k == 0 or k == len(v) - 1:
        return float(v[k])
    a = np.polyfit(t[k - 1:k + 2] - t[k], v[k - 1:k + 2], 2)
    if a[0] == 0:
        return float(v[k])
    x = min(max(-a[1] / (2 * a[0]), t[k - 1] - t[k]), t[k + 1] - t[k])
    return float(np.polyval(a, x))


def amplitude(t, v, t0, t1):
    """Mean peak of v over the whole cycles in [t0, t1]: half the mean
    peak-to-peak between successive rising crossings."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    return _amplitude(t, v, rising_crossings(t, v, t0, t1))


def _amplitude(t, v, x):
    if len(x) < 3:
        raise SimError("no whole cycle to take the amplitude from")
    swings = []
    for a, b in zip(x[:-1], x[1:]):
        idx = np.where((t >= a) & (t <= b))[0]
        hi, lo = idx[np.argmax(v[idx])], idx[np.argmin(v[idx])]
        swings.append(_extreme(t, v, hi) - _extreme(t, v, lo))
    return 0.5 * float(np.mean(swings))


def conduction(t, i, t0, t1, grid=0.5e-12):
    """Share of [t0, t1] (in %) during which i is above 10 % of its peak.
    The current is taken through a cubic spline on a fine grid, because
    lines between samples at 20 a cycle widen the pulse's foot by about a
    point and wander by 0.2-0.5 points from window to window."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.shape != i.shape:
        raise SimError("device current garbled")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 20 or not np.all(np.isfinite(i[m])):
        raise SimError("device current missing or too short")
    m = np.where(m)[0]
    m = np.arange(max(m[0] - 2, 0), min(m[-1] + 3, len(t)))
    tt, x = t[m], i[m]
    keep = np.concatenate(([True], np.diff(tt) > 0))
    fine = np.arange(max(t0, tt[0]), min(t1, tt[-1]), grid)
    y = CubicSpline(tt[keep], x[keep])(fine)
    peak = y.max()
    if peak <= 0:
        raise SimError("device current never positive")
    y = y - 0.1 * peak
    a, b = y[:-1], y[1:]
    both = (a > 0) & (b > 0)
    cross = (a > 0) != (b > 0)
    frac = np.where(cross, np.where(a > 0, a, b) / np.where(cross, np.abs(a - b), 1.0), 0.0)
    return 100.0 * float((np.sum(both) + np.sum(frac)) / len(a))


def mean_between(t, y, a, b):
    """Time average of y over [a, b], the ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or not (t[0] <= a < b <= t[-1]) or not np.all(np.isfinite(y)):
        raise SimError("current missing, garbled or shorter than its window")
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a))


def window_bounds(t, vd, base, count, width=WINDOW):
    """The rising crossings that open and close `count` successive windows
    from base: the first at or after base + k * width, k = 0 .. count."""
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    if count < 2:
        raise SimError(f"{count} windows: a settled reading needs two")
    x = rising_crossings(t, vd, t[0], t[-1])
    out = []
    for k in range(count + 1):
        after = x[x >= base + k * width]
        if not len(after):
            raise SimError(f"no rising crossing after {(base + k * width) * 1e9:.1f} ns")
        out.append(after[0])
    return out


def window_readings(t, vd, base, count, currents=None, device=None):
    """The settled readings of each window: amplitude of vd, the mean of
    each named current, and the conduction of the device current."""
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    bounds = window_bounds(t, vd, base, count)
    x = rising_crossings(t, vd, t[0], t[-1])
    rows = {"amplitude": []}
    for name in currents or {}:
        rows[name] = []
    if device is not None:
        rows["conduction"] = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        rows["amplitude"].append(_amplitude(t, vd, x[(x >= a) & (x <= b)]))
        for name, i in (currents or {}).items():
            rows[name].append(mean_between(t, i, a, b))
        if device is not None:
            rows["conduction"].append(conduction(t, device, a, b))
    return rows


def settled(tag, rows, tol=SETTLE_TOL):
    """The last window's reading of each name when the last two windows
    agree within tol %; raises naming every reading that does not."""
    if not rows:
        raise SimError(f"{tag}: no settled readings")
    out, moving = {}, []
    for name, values in rows.items():
        try:
            x = np.asarray(values, float)
        except (TypeError, ValueError):
            raise SimError(f"{tag} {name}: windows garbled ({values!r})")
        if x.ndim != 1 or len(x) < 2 or not np.all(np.isfinite(x)) or x[-1] == 0:
            raise SimError(f"{tag} {name}: windows missing or garbled ({values})")
        change = 100.0 * abs(x[-1] - x[-2]) / abs(x[-1])
        if not change <= tol:
            moving.append(f"{name} {x[-2]:.5g} -> {x[-1]:.5g} ({change:.2f} %)")
        out[name] = float(x[-1])
    if moving:
        raise SimError(f"{tag} not settled after {len(x)} windows of {WINDOW * 1e9:g} ns, "
                       f"last two differ over {tol:g} %: " + "; ".join(moving))
    return out


def envelope(t, v, bin_s=1e-9):
    """Largest |v| in each bin; returns (bin ends, values)."""
    t, v = np.asarray(t, float), np.abs(np.asarray(v, float))
    edges = np.arange(t[0], t[-1] + 0.5 * bin_s, bin_s)
    idx = np.searchsorted(t, edges)
    env = np.array([v[a:b].max() if b > a else np.nan for a, b in zip(idx[:-1], idx[1:])])
    return edges[1:], env


def settle_time(t, v, t_from, final_window, band=0.05):
    """Time after t_from at which the envelope of v enters, for good, the
    band of +-band around its mean over final_window (t_a, t_b)."""
    te, env = envelope(t, v)
    ok = np.isfinite(env)
    te, env = te[ok], env[ok]
    fm = (te > final_window[0]) & (te <= final_window[1])
    if fm.sum() < 5:
        raise SimError("start-up run too short for its final value")
    final = env[fm].mean()
    if final < 0.1:
        raise SimError(f"start-up: no oscillation ({final:.3f} V at the end)")
    out = np.where(np.abs(env - final) > band * final)[0]
    out = out[te[out] <= final_window[1]]
    last = te[out[-1]] if len(out) else t_from
    return max(last - t_from, 0.0), final


def settling_error(t, v, t0, f_settled, span=T_READ):
    """Frequency over [t0, t0 + span] less the settled frequency (MHz), both
    from runs at the same time step."""
    if not np.isfinite(f_settled) or f_settled <= 0:
        raise SimError(f"no settled frequency to compare with ({f_settled})")
    return frequency(t, v, t0, t0 + span) / 1e6 - f_settled


def cover_overlap(table, f_lo=F_LO, f_hi=F_HI):
    """table[code][point] in MHz, points in rising vctrl, code 0 highest.
    Returns (cover margin, least overlap of adjacent codes in % of the step
    between their middles)."""
    f = np.asarray(table, float)
    if f.ndim != 2 or f.shape[0] < 2 or f.shape[1] < 2 or not np.all(np.isfinite(f)):
        raise SimError("code table missing or garbled")
    if np.any(np.diff(f, axis=1) <= 0):
        raise SimError("frequency does not rise with vctrl at every code")
    cover = min(f_lo - f.min(), f.max() - f_hi)
    mid = f.mean(axis=1)
    worst = np.inf
    for k in range(len(f) - 1):
        step = f[k].mean() - f[k + 1].mean()
        if step <= 0:
            raise SimError(f"code {k + 1} is not below code {k}")
        worst = min(worst, 100.0 * (f[k + 1].max() - f[k].min()) / step)
    del mid
    return float(cover), float(worst)


def lock_code(fmid, f_target):
    """The code whose middle frequency lies nearest the target, as the band
    search lands."""
    fmid = np.asarray(fmid, float)
    if fmid.ndim != 1 or len(fmid) < 2 or not np.all(np.isfinite(fmid)):
        raise SimError("middle frequencies missing or garbled")
    return int(np.argmin(np.abs(fmid - f_target)))


def run_lock_code(fmid, f_target, run_code, tie=LOCK_TIE):
    """The run's own lock code, which its Kvco points were simulated at,
    checked against the table: the run picks from its in-deck readings,
    which differ from the waveform counts by a fraction of a MHz, so two
    codes near a tie may swap. A run's code more than `tie` MHz further
    from the target than the nearest is a wrong pick and raises."""
    best = lock_code(fmid, f_target)
    if not 0 <= run_code < len(fmid):
        raise SimError(f"the run's lock code {run_code} is not a bank code")
    gap = abs(fmid[run_code] - f_target) - abs(fmid[best] - f_target)
    if gap > tie:
        raise SimError(f"lock code {run_code} in the run is {gap:.1f} MHz further from "
                       f"{f_target:.0f} MHz than code {best}")
    return int(run_code)


def lock_point(vc, f, f_target):
    """vctrl where f(vctrl) meets the target, and the slope there from a
    quadratic through the three nearest points (MHz/V)."""
    vc, f = np.asarray(vc, float), np.asarray(f, float)
    order = np.argsort(vc)
    vc, f = vc[order], f[order]
    if len(vc) < 3 or np.any(np.diff(f) <= 0):
        raise SimError("tuning curve missing or not rising")
    if not f[0] <= f_target <= f[-1]:
        raise SimError(f"{f_target} MHz outside this code's window {f[0]:.1f}..{f[-1]:.1f}")
    v_lock = float(np.interp(f_target, f, vc))
    near = np.argsort(np.abs(vc - v_lock))[:3]
    a = np.polyfit(vc[near], f[near], 2)
    return v_lock, float(np.polyval(np.polyder(a), v_lock))


def reach(f_low, f_mid, f_high):
    """Tuning from vmid to each end of the window (down, up), MHz."""
    down, up = f_mid - f_low, f_high - f_mid
    if not np.isfinite(down + up):
        raise SimError("reach from a missing point")
    return float(down), float(up)


def drift(freqs):
    """Largest minus smallest of the frequencies over temperature."""
    f = np.asarray(freqs, float)
    if f.size < 2 or not np.all(np.isfinite(f)):
        raise SimError("drift needs two or more temperatures")
    return float(f.max() - f.min())


# DECK
def _bits(code, vdd, then=None):
    """Bank bits of a code, and of the code `then` after T_SWITCH."""
    then = code if then is None else then
    out = "".join(f" alterparam b{k}a = {((code >> k) & 1) * vdd:.4f}\n"
                  f" alterparam b{k}b = {((then >> k) & 1) * vdd:.4f}\n" for k in range(4))
    return out + f" alterparam tsw = {T_SWITCH if then != code else 1.0:.4g}\n"


def _dyn_bits(var, vdd):
    """Bank bits from the code held in the control variable var."""
    out = f" let sel = ${var}\n"
    for k in range(4):
        out += f" let bx = (floor(sel/{2 ** k}) - 2*floor(sel/{2 ** (k + 1)}))*{vdd:.4f}\n"
        out += f" alterparam b{k}a = $&bx\n alterparam b{k}b = $&bx\n"
    return out + " alterparam tsw = 1\n"


def _set_state(src):
    """Control lines that make the state saved under suffix src the next
    run's starting state."""
    return "".join(f" set {n}prev = ${n}{src}\n" for n, _ in STATE)


def _at(x):
    """A time in a control line: a number, or a control expression as is."""
    return x if isinstance(x, str) else f"{x:.4g}"


def _read_state(dst, at):
    """Control lines that save the state at time `at` under suffix dst."""
    return "".join(f" meas tran {n}x find v({node}) at={_at(at)}\n set {n}{dst} = $&{n}x\n"
                   for n, node in STATE)


def _cost(tag):
    """Log lines with the Newton iterations and time points of the run
    just made, which the machine's load does not change."""
    return f' echo "cost {tag}"\n rusage totiter traniter accept rejected\n'


def _stress_lines(tag, t0, t1):
    body = "".join(f" let q = abs(v({a}){'' if b == '0' else f'-v({b})'})\n"
                   f" meas tran q{i} max q from={_at(t0)} to={_at(t1)}\n"
                   for i, (_, a, b) in enumerate(PAIRS))
    vals = " ".join(f"$&q{i}" for i in range(len(PAIRS)))
    return body + f' echo "stress {tag} {vals}"\n'


def _run(tag, bits, vcs, vdd, segs, temp=None, save_id=False, step=STEP):
    """A kicked transient from the loop state in the prev variables, vctrl
    stepped through vcs, one segment each; prints frequency, state and
    currents of every segment."""
    vc = list(vcs) + [vcs[-1]] * (3 - len(vcs))
    t1 = segs[0][2] if len(segs) > 1 else segs[-1][2] + 1e-9
    t2 = segs[1][2] if len(segs) > 2 else segs[-1][2] + 2e-9
    out = (f"* run {tag}\n" + "".join(f" alterparam {n}ic = ${n}prev\n" for n, _ in STATE)
           + f" alterparam en0 = {vdd:.4f}\n alterparam vc0 = {vdd:.4f}\n alterparam vc1 = {vdd:.4f}\n"
           f" alterparam kb = $kick\n alterparam ks = 0\n"
           f" alterparam vca = {vc[0]:.4f}\n alterparam vcb = {vc[1]:.4f}\n alterparam vcc = {vc[2]:.4f}\n"
           f" alterparam t1 = {t1:.4g}\n alterparam t2 = {t2:.4g}\n alterparam rh = 1m\n"
           + bits + " reset\n")
    if temp is not None:
        out += f" option temp = {temp:g}\n"
    t_end = segs[-1][2]
    out += f" tran {step:.4g} {t_end:.4g}\n" + _cost(tag) + " let vd = v(outp)-v(outn)\n"
    out += f" let icore = {'+'.join(CORE_IDS)}\n"
    for k, (t0, tm, t1) in enumerate(segs):
        out += (f" meas tran tpx trig vd val=0 td={tm:.4g} rise=1 targ vd val=0 td={tm:.4g} rise=5\n"
                f" let fx = 4/tpx\n"
                + _read_state("prev", t1 - 0.05e-9) +
                f" meas tran ic avg icore from={tm:.4g} to={t1:.4g}\n"
                f" meas tran iv avg i(vdv) from={tm:.4g} to={t1:.4g}\n")
        out += f' echo "seg {tag}.{k} $&fx $vtprev $gbprev $&ic $&iv"\n'
    cols = "vd icore " + CORE_IDS[0] if save_id else "vd"
    out += f" wrdata {tag}.dat {cols}\n"
    return out


def _window_estimates(tag):
    """Control lines with the deck's own estimates of the last two of kw
    windows from wb (mean |vd|, the core's and the VCO's currents); bad
    counts those that differ by more than SETTLE_DECK %. M1's conduction is
    left to the bench, because a 0/1 vector integrated on the time points
    wanders by about 1 % from window to window."""
    s = (" let vd = v(outp)-v(outn)\n let va = abs(vd)\n"
         f" let icore = {'+'.join(CORE_IDS)}\n let iv = i(vdv)\n")
    for j, k in enumerate(("kw-2", "kw-1", "kw")):
        s += f" let tq = wb + ({k})*{WINDOW:.4g}\n meas tran wx{j} when vd=0 rise=1 td=$&tq\n"
    names = ("wa", "va"), ("wc", "icore"), ("wv", "iv")
    for j in (1, 2):
        for name, vec in names:
            s += f" meas tran {name}{j} avg {vec} from=$&wx{j - 1} to=$&wx{j}\n"
    s += " let bad = " + " + ".join(
        f"(abs({n}2-{n}1) gt {SETTLE_DECK / 100:g}*abs({n}2))" for n, _ in names) + "\n"
    return s + f' echo "window {tag} $&kw $&wa2 $&wc2 $&wv2"\n'


def _settle(tag, first, stress, servo=""):
    """Control lines that run the paused transient on, one window at a
    time, until the deck's estimates of the last two windows agree (and
    servo, run after them, adds nothing to bad) or WINDOWS_MAX windows
    have run; then the run's state, figures and stress over its last two
    windows."""
    s = (f" let kw = {first}\n let going = 1\n while going\n" + _window_estimates(tag) + servo
         + f"  if bad = 0\n   let going = 0\n  else\n   if kw >= {WINDOWS_MAX}\n    let going = 0\n"
         f"   else\n    let kw = kw + 1\n    let tn = wb + kw*{WINDOW:.4g} + {GUARD:.4g}\n"
         "    stop when time = $&tn\n    resume\n   end\n  end\n end\n")
    s += (" meas tran tpx trig vd val=0 td=$&wx1 rise=1 targ vd val=0 td=$&wx1 rise=5\n let fx = 4/tpx\n"
          + _read_state("prev", "$&wx2"))
    if stress:
        s += _stress_lines(f"{tag}.0", "$&wx0", "$&wx2")
    return s + (f' echo "seg {tag}.0 $&fx $vtprev $gbprev $&wc2 $&wv2"\n'
                f' echo "settle {tag} $&kw $&wb"\n')


# The class-B run holds the tail source's gate where the core draws the
# class-C run's current: class B's tail stands higher, so at the class-C
# gate voltage Mt draws about 5 % more. Each window off by more than
# CURRENT_DECK moves the gate by a secant step (the first from a square
# law with 0.3 V of overdrive), and the windows then count again.
SERVO = (f"  let ierr = wc2 - icc\n  if abs(ierr) gt {CURRENT_DECK / 100:g}*icc\n"
         "   let g = 2*icc/0.3\n   if have\n    let gs = (wc2 - ipp)/(vtn - vtp)\n"
         "    if gs gt 0\n     let g = gs\n    end\n   end\n"
         "   let vtp = vtn\n   let ipp = wc2\n   let have = 1\n   let vtn = vtn - ierr/g\n"
         "   alter vvt dc = $&vtn\n   let bad = bad + 1\n  end\n")


def _settled(tag, bits, vc, vdd, first=WINDOWS_MIN, device=False, class_b=False):
    """A kicked class-C transient from the loop state in the prev variables
    at one code and vctrl, read in windows until settled. With class_b the
    same transient then goes on in class B at the class-C current."""
    t_max = (2 if class_b else 1) * (WINDOWS_MAX * WINDOW + GUARD)
    out = (f"* run {tag}\n" + "".join(f" alterparam {n}ic = ${n}prev\n" for n, _ in STATE)
           + f" alterparam en0 = {vdd:.4f}\n alterparam vc0 = {vdd:.4f}\n alterparam vc1 = {vdd:.4f}\n"
           f" alterparam kb = $kick\n alterparam ks = 0\n"
           f" alterparam vca = {vc:.4f}\n alterparam vcb = {vc:.4f}\n alterparam vcc = {vc:.4f}\n"
           f" alterparam t1 = 1\n alterparam t2 = 2\n alterparam rh = 1m\n" + bits + " reset\n"
           f" let wb = 0\n let tn = {first * WINDOW + GUARD:.4g}\n stop when time = $&tn\n"
           f" tran {STEP_START:.4g} {t_max:.4g}\n")
    out += _settle(tag, first, stress=True)
    if class_b:
        out += (" meas tran vtn avg v(xv.vt) from=$&wx1 to=$&wx2\n let icc = wc2\n let have = 0\n"
                " let vtp = vtn\n let ipp = icc\n"
                f" alter vvt dc = $&vtn\n alter rvt = 1\n alter vcs dc = {-vdd:.4f}\n"
                f" let wb = tn\n let tn = wb + {CLASS_B_WINDOWS * WINDOW + GUARD:.4g}\n"
                " stop when time = $&tn\n resume\n")
        out += _settle("classb", CLASS_B_WINDOWS, stress=False, servo=SERVO)
    out += _cost(tag) + f" let vd = v(outp)-v(outn)\n let icore = {'+'.join(CORE_IDS)}\n let iv = i(vdv)\n"
    cols = "vd icore iv" + (" " + CORE_IDS[0] if device else "")
    return out + f" wrdata {tag}.dat {cols}\n"


def deck(c):
    """The start-up deck, and the deck of every later run less its
    nodesets and the start-up's variables, which come from the first."""
    vdd = c.vdd
    vcs = [VC_MARGIN, vdd / 2, vdd - VC_MARGIN]
    saves = sorted({x for _, a, b in PAIRS for x in (a, b) if x != "0"}
                   | {"outp", "outn", "xv.tail"} | {node for _, node in STATE})
    head = f"""* vco bench at {c.name} {c.temp:g} C
{c.includes()}.include {level("vco")}
.param en0=0 vc0=0 vc1={vdd} kb=0 ks=0.1m vtic=0 gbic=0 ggic={vdd} tric=0 rh=1m
.param vca={vdd / 2} vcb={vdd / 2} vcc={vdd / 2} t1=1 t2=2
.param b0a=0 b1a=0 b2a=0 b3a=0 b0b=0 b1b=0 b2b=0 b3b=0 tsw=1
Vdd vdd 0 {vdd}
Vdv vddv 0 {vdd}
Vdl vddl 0 {vdd}
Ven_b enb_ 0 {vdd}
Ven en 0 pwl(0 {{en0}} {T_EN} {{en0}} {T_EN + 0.1e-9} {vdd})
* Vcs switches a running transient to class B. Its node, between two
* sources, takes no nodeset: ngspice then ends every run out of memory.
Vc vint_c vcs pwl(0 {{vc0}} {T_CLASS_C} {{vc0}} {T_CLASS_C + 1e-9} {{vc1}})
Vcs vcs 0 dc 0
Xb enb_ ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
* pump's input diode on iref
Xl3 iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xv outp outn vctrl b3 b2 b1 b0 en vddv 0 ivco vint olas_vco

* NEXT STAGES
* the divider's CML /2 (its converter's inputs as 10 fF) and the output
* buffer on the ADC's clock pins through their route, on their own supply
Xdiv outp outn d2p d2n en icml vddl 0 olas_cml_div2
Cd2p d2p 0 10f
Cd2n d2n 0 10f
Xbuf outp outn clkp clkn en ibuf vddl 0 olas_outbuf
{adc_pins()}
* BANK AND VCTRL
* bits from the logic, 100 ps edges; one code change at tsw
Vb0 b0 0 pwl(0 {{b0a}} {{tsw}} {{b0a}} {{tsw+0.1n}} {{b0b}})
Vb1 b1 0 pwl(0 {{b1a}} {{tsw}} {{b1a}} {{tsw+0.1n}} {{b1b}})
Vb2 b2 0 pwl(0 {{b2a}} {{tsw}} {{b2a}} {{tsw+0.1n}} {{b2b}})
Vb3 b3 0 pwl(0 {{b3a}} {{tsw}} {{b3a}} {{tsw+0.1n}} {{b3b}})
* vctrl steps through up to three points, 100 ps edges, into the loop
* filter; rh is the pump's hold during the start-up and the search
Vvc vhold 0 pwl(0 {{vca}} {{t1}} {{vca}} {{t1+0.1n}} {{vcb}} {{t2}} {{vcb}} {{t2+0.1n}} {{vcc}})
Rh1 vhold vctrl {{rh}}
Rh2 vhold c1 {{rh}}
Xf vctrl c1 0 olas_lpf
* start-up: 10 fC every 10 ns stands for the noise the symmetric circuit
* lacks; a second train cancels it from 200 ns, clear of the readings
Iks outp 0 pulse(0 {{ks}} {T_EN + 0.5e-9} 10p 10p 100p 10n)
Ikz 0 outp pulse(0 {{ks}} {T_EN + 200.5e-9} 10p 10p 100p 10n)
* runs from a loop state: one differential kick near the final swing
Ikp outp 0 pulse(0 {{kb}} 0.1n 10p 10p 100p 1)
Ikn 0 outn pulse(0 {{kb}} 0.1n 10p 10p 100p 1)
* class B at the class-C current: the tail source's gate is held at its
* class-C mean through Rvt, open in every other run
Vvt vtf 0 dc 0
Rvt xv.vt vtf 1e12
* tail impedance probe, on only in the ac run
Iz 0 xv.tail dc 0 ac 0
* the loops' state from the run before
.ic {" ".join(f"v({node})={{{n}ic}}" for n, node in STATE)}
.option method=trap klu
.save {" ".join(f"v({x})" for x in saves)} i(vdv) {" ".join(CORE_IDS)}
"""
    s = ".control\n"
    # start-up from en, class B then class C, on the reset code; then the
    # search's first trial code, both read when the logic counts them
    s += _bits(CODE_START, vdd, then=CODE_TRIAL) + f" alterparam rh = {R_HOLD:g}\n reset\n"
    s += f" tran {STEP_START:.4g} {T_START:.4g}\n" + _cost("start") + " let vd = v(outp)-v(outn)\n"
    s += " wrdata start.dat vd\n"
    s += _stress_lines("start", 0, T_START)
    s += (_read_state("b", T_CLASS_C - 4e-9) + _read_state(f"s{CODE_START}", T_WINDOW - 0.1e-9)
          + _read_state(f"s{CODE_TRIAL}", T_START - 0.1e-9)
          + f' echo "state $vtb $gbb $vts{CODE_START} $gbs{CODE_START}"\n')
    for n, _ in STATE:
        for src in CARRIED:
            s += f' echo "var {n}{src} ${n}{src}"\n'

    # operating point of the later runs, written for their nodesets
    s += (_set_state(f"s{CODE_START}") + "".join(f" alterparam {n}ic = ${n}prev\n" for n, _ in STATE)
          + f" alterparam en0 = {vdd:.4f}\n alterparam vc0 = {vdd:.4f}\n alterparam vc1 = {vdd:.4f}\n"
          f" alterparam kb = 0\n alterparam ks = 0\n alterparam rh = 1m\n"
          f" alterparam vca = {vdd / 2:.4f}\n alterparam vcb = {vdd / 2:.4f}\n alterparam vcc = {vdd / 2:.4f}\n"
          + _bits(CODE_START, vdd) + " reset\n tran 1e-12 1e-12\n" + _cost("nodeset") + " wrnodev nodeset.txt\n")
    start = head + s + ".endc\n.end\n"

    s = f" set kick = {KICK:.4g}\n"
    settled = _set_state(f"s{CODE_START}")

    def kick_for(var):
        return f" let kk = {KICK:.4g}*(4e9/${var})^{KICK_SLOPE:g}\n set kick = $&kk\n"

    # every code over the window, each point from its own operating point
    # (the varactor gates' bias settles in about 30 ns after a vctrl step,
    # longer than a point) and the loops' settled state: a state carried
    # from point to point drifted, and the swing after the kick with it
    # (each kick from the code before's frequency at that vctrl)
    plan = []
    s += " set fj0 = 4.3e9\n set fj1 = 4.45e9\n set fj2 = 4.6e9\n"
    for code in range(16):
        for j in range(3):
            tag = f"c{code:02d}v{j}"
            s += settled + kick_for(f"fj{j}")
            s += _run(tag, _bits(code, vdd), [vcs[j]], vdd, [POINT], save_id=(j == 1))
            s += f" set fj{j} = $&fx\n"
            if j == 1:
                s += f" set fm{code} = $&fx\n"
            plan.append((tag, code, j, POINT))

    # lock codes as the band search lands them, nearest at vmid
    for name, target in (("c4", F_HI), ("c38", F_LO)):
        s += " let best = -1\n let bd = 1e15\n"
        for k in range(16):
            s += (f" let d = abs($fm{k} - {target:.0f}e6)\n"
                  f" if d < bd\n  let bd = d\n  let best = {k}\n  set f{name} = $fm{k}\n end\n")
        s += f" set {name} = $&best\n"
    s += ' echo "lockcodes $c4 $c38"\n'

    # two more points at each lock code for Kvco
    for name in ("c4", "c38"):
        for j, dv in enumerate((-KVCO_OFFSET, KVCO_OFFSET)):
            s += settled + kick_for(f"f{name}")
            s += _run(f"k{name}{j}", _dyn_bits(name, vdd), [vdd / 2 + dv], vdd, [POINT])

    s += ' echo "var c4 $c4"\n'
    table = s + ".endc\n.end\n"

    # settled class C at the 4.00 GHz lock code, then class B at its
    # current in the same transient; the lock run reaches the drift window
    s = settled + f" set kick = {KICK:.4g}\n"
    s += _settled("lock", _dyn_bits("c4", vdd), vdd / 2, vdd, first=LOCK_WINDOWS, device=True,
                  class_b=True)

    # settled class C at both ends of the band
    s += settled + _settled("edge0", _bits(0, vdd), vcs[2], vdd)
    s += settled + _settled("edge15", _bits(15, vdd), vcs[0], vdd)

    # the start-up's two codes, each from the loops' state where it was read
    # and every other node at its operating point, at the start-up's step
    for code in (CODE_START, CODE_TRIAL):
        s += _set_state(f"s{code}") + f" set kick = {KICK:.4g}\n"
        s += _run(f"ref{code}", _bits(code, vdd), [vdd / 2], vdd, [REFERENCE], step=STEP_START)

    # drift: the 4.00 GHz code at vmid at each temperature
    # The lock run above is this run at the corner's own temperature, step by
    # step up to T_DRIFT, so its reading is taken from there.
    drift_runs = []
    for temp in DRIFT_TEMPS:
        if abs(temp - c.temp) < 1e-6:
            drift_runs.append(("lock", temp))
            continue
        s += settled + f" set kick = {KICK:.4g}\n"
        tag = f"t{int(temp + 100):03d}"
        s += _run(tag, _dyn_bits("c4", vdd), [vdd / 2], vdd, [(0.0, T_DRIFT_MEAS, T_DRIFT)], temp=temp,
                  step=STEP_START)
        drift_runs.append((tag, temp))

    # tail impedance, core off (en low), couplings included
    s += (" alterparam en0 = 0\n alterparam vtic = 0\n alterparam gbic = 0\n"
          f" alterparam ggic = {vdd:.4f}\n alterparam tric = 0\n"
          " alterparam kb = 0\n alterparam ks = 0\n reset\n alter iz acmag = 1\n"
          " ac lin 401 2e9 10e9\n wrdata ztail.dat mag(v(xv.tail))\n")
    s += ".endc\n.end\n"
    return start, head, table, s, plan, drift_runs


def nodesets(text, skip=()):
    """.nodeset lines from the file ngspice's wrnodev writes (`.ic v(node) =
    value` a line), leaving out the nodes in skip."""
    out = []
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("*"):
            continue
        m = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", ln, re.I)
        if not m:
            raise SimError(f"operating point file: unparsed line {ln!r}")
        node, value = m.group(1).lower(), _floats([m.group(2)], 1, ln)[0]
        if node not in skip:
            out.append(f"v({node})={value:.6g}")
    if len(out) < NODESET_MIN:
        raise SimError(f"operating point file holds {len(out)} nodes, expected {NODESET_MIN} or more")
    return "".join(".nodeset " + " ".join(out[k:k + 8]) + "\n" for k in range(0, len(out), 8))


def carried(text, want=None):
    """Control lines that set, in a later deck, the variables (by default
    the start-up's states) that an earlier deck printed as `var NAME
    VALUE`, each value as printed."""
    want = set(want or (f"{n}{src}" for n, _ in STATE for src in CARRIED))
    got = {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0] == "var":
            if len(w) != 3 or w[1] not in want:
                raise SimError(f"unparsed variable line {ln!r}")
            _floats(w[2:], 1, ln)
            got[w[1]] = w[2]
    missing = sorted(want - set(got))
    if missing:
        raise SimError(f"the earlier deck printed no {', '.join(missing)}")
    return "".join(f" set {n} = {got[n]}\n" for n in sorted(got))


# RESULTS
def _floats(words, n, what):
    try:
        x = [float(w) for w in words]
    except ValueError:
        raise SimError(f"{what}: unparsed value in {words}")
    if len(x) != n or not np.all(np.isfinite(x)):
        raise SimError(f"{what}: expected {n} numbers, got {words}")
    return x


def parse_log(text):
    """Segments, stress, start-up state and lock codes from the run's log."""
    segs, stress, state, locks = {}, {}, None, None
    for ln in text.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "seg":
            x = _floats(w[2:], 5, ln)
            segs[w[1]] = dict(fx=x[0], vg=x[1], gb=x[2], icore=x[3], ivco=x[4])
        elif w[0] == "stress":
            stress[w[1]] = _floats(w[2:], len(PAIRS), f"stress {w[1]}")
        elif w[0] == "state":
            state = _floats(w[1:], 4, ln)
        elif w[0] == "lockcodes":
            locks = [int(round(v)) for v in _floats(w[1:], 2, ln)]
    if state is None or locks is None:
        raise SimError("the run printed no start-up state or lock codes")
    return segs, stress, state, locks


def parse_settle(text):
    """Windows run and first window's start of each settled run, from the
    `settle TAG WINDOWS START` lines, and the pauses that they asked for."""
    runs, pauses = {}, 0
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0] == "settle":
            if len(w) != 4:
                raise SimError(f"unparsed settle line {ln!r}")
            count, base = _floats(w[2:], 2, ln)
            if count != int(count) or not 2 <= count <= WINDOWS_MAX or base < 0:
                raise SimError(f"settle line out of range: {ln!r}")
            runs[w[1]] = (int(count), base)
            first = {"lock": LOCK_WINDOWS, "classb": CLASS_B_WINDOWS}.get(w[1], WINDOWS_MIN)
            pauses += int(count) - first + 1
    return runs, pauses


def stress_groups(values):
    worst = {g: 0.0 for g in GROUPS}
    for (g, _, _), v in zip(PAIRS, values):
        worst[g] = max(worst[g], v)
    return worst


def body(c):
    vdd = c.vdd
    vcs = [VC_MARGIN, vdd / 2, vdd - VC_MARGIN]
    folder = os.path.join(c.dir, "vco")
    start, head, table_control, control, plan, drift_runs = deck(c)
    _, log_start = run(folder, "start.sp", start)
    with open(os.path.join(folder, "nodeset.txt")) as fh:
        ns = nodesets(fh.read(), skip={node for _, node in STATE} | set(NO_NODESET))
    state_lines = carried(log_start)
    _, log_table = run(folder, "table.sp", head + ns + ".control\n" + state_lines + table_control)
    text = head + ".control\n" + state_lines + carried(log_table, ["c4"]) + control
    _, log = run(folder, "vco.sp", text, pauses=lambda log: parse_settle(log)[1])
    windows, _ = parse_settle(log)
    segs, stress, state, locks = parse_log("\n".join((log_start, log_table, log)))
    tags = [f"{p[0]}.0" for p in plan]
    tags += ["kc40.0", "kc41.0", "kc380.0", "kc381.0", "lock.0", "edge0.0", "edge15.0", "classb.0",
             f"ref{CODE_START}.0", f"ref{CODE_TRIAL}.0"]
    tags += [f"{t}.0" for t, _ in drift_runs if t != "lock"]
    missing = [t for t in tags if t not in segs]
    missing += [t for t in ("lock.0", "edge0.0", "edge15.0", "start") if t not in stress]
    if missing:
        raise SimError(f"segments without figures: {missing}")

    def wave(tag, cols=1):
        d = read_wrdata(os.path.join(folder, f"{tag}.dat"))
        return np.array(d[0]), [np.array(d[2 * k + 1]) for k in range(cols)]

    # code table
    f = np.zeros((16, 3))
    for tag, code, j, (t0, tm, t1) in plan:
        t, (vd,) = wave(tag)
        f[code, j] = frequency(t, vd, tm, t1, cycles=4) / 1e6
    lines = [f"# vco codes at {c.name} {c.temp:g} C, vdd {vdd:g} V: f in MHz",
             "# code  " + "  ".join(f"vc={v:.3f}" for v in vcs)]
    for k in range(16):
        lines.append(f"{k:5d}  " + "  ".join(f"{x:9.1f}" for x in f[k]))
    table = "\n".join(lines) + "\n"
    with open(os.path.join(c.dir, "vco_codes.txt"), "w") as fh:
        fh.write(table)
    sys.stderr.write(table)

    fig = {}
    fig["cover_margin_mhz"], fig["overlap_min_pct"] = cover_overlap(f)

    # lock points, Kvco and reach
    k4, k38 = run_lock_code(f[:, 1], F_HI, locks[0]), run_lock_code(f[:, 1], F_LO, locks[1])
    reach_up, reach_down = [], []
    for name, code, target, tag in (("c4", k4, F_HI, "4000"), ("c38", k38, F_LO, "3840")):
        pts = [(vcs[j], f[code, j]) for j in range(3)]
        for j in range(2):
            t, (vd,) = wave(f"k{name}{j}")
            pts.append((vdd / 2 + (2 * j - 1) * KVCO_OFFSET,
                        frequency(t, vd, POINT[1], POINT[2], cycles=4) / 1e6))
        vl, kv = lock_point([p[0] for p in pts], [p[1] for p in pts], target)
        fig[f"kvco_{tag}_mhz_per_v"] = kv
        fig[f"vctrl_{tag}_v"] = vl
        fig[f"code_{tag}"] = code
        down, up = reach(*f[code])
        reach_down.append(down)
        reach_up.append(up)
    fig["reach_up_mhz"], fig["reach_down_mhz"] = min(reach_up), min(reach_down)

    # settled readings: class C at the 4.00 GHz code and the band's ends,
    # class B at the class-C current, each from its last two windows
    def reading(tag, data, waves, device=False):
        if tag not in windows:
            raise SimError(f"the run printed no settle line for {tag}")
        count, base = windows[tag]
        t, cols = wave(data, waves)
        m = t >= base
        if tag == "lock" and "classb" in windows:
            m &= t <= windows["classb"][1]
        rows = window_readings(t[m], cols[0][m], base, count,
                               currents={"core": cols[1][m], "vco": -cols[2][m]},
                               device=cols[3][m] if device else None)
        return settled(tag, rows)

    lock = reading("lock", "lock", 4, device=True)
    fig["amp_vpk_diff"] = lock["amplitude"]
    fig["core_ma"] = lock["core"] * 1e3
    fig["vco_ma"] = lock["vco"] * 1e3
    fig["conduction_c_pct"] = lock["conduction"]
    fig["amp_per_ma_c"] = lock["amplitude"] / fig["core_ma"]
    ends = {tag: reading(tag, tag, 3) for tag in ("edge0", "edge15")}
    swings = [lock["amplitude"]] + [r["amplitude"] for r in ends.values()]
    fig["amp_min_vpk_diff"], fig["amp_max_vpk_diff"] = min(swings), max(swings)
    fig["edge_ma_max"] = max(r["core"] for r in ends.values()) * 1e3

    classb = reading("classb", "lock", 4, device=True)
    fig["amp_b_vpk_diff"] = classb["amplitude"]
    fig["core_b_ma"] = classb["core"] * 1e3
    fig["core_b_to_c"] = classb["core"] / lock["core"]
    if abs(fig["core_b_to_c"] - 1) * 100 > CURRENT_MATCH:
        raise SimError(f"class B read at {fig['core_b_ma']:.3f} mA against class C's "
                       f"{fig['core_ma']:.3f} mA, more than {CURRENT_MATCH:g} % apart")
    fig["conduction_b_pct"] = classb["conduction"]
    fig["amp_per_ma_b"] = classb["amplitude"] / fig["core_b_ma"]
    for tag in ("lock", "classb", "edge0", "edge15"):
        fig[f"windows_{tag}"] = windows[tag][0]

    # start-up from en, and the frequency when the logic first counts
    d = read_wrdata(os.path.join(folder, "start.dat"))
    t, vd = np.array(d[0]), np.array(d[1])
    t_settle, a_final = settle_time(t, vd, T_EN, (T_WINDOW - 30e-9, T_WINDOW))
    fig["startup_ns"] = t_settle * 1e9
    fig["startup_final_vpk_diff"] = a_final
    f_ref = {}
    for code in (CODE_START, CODE_TRIAL):
        tr, (vr,) = wave(f"ref{code}")
        f_ref[code] = frequency(tr, vr, REFERENCE[1], REFERENCE[2]) / 1e6
    fig["first_window_err_mhz"] = settling_error(t, vd, T_WINDOW, f_ref[CODE_START])
    fig["code_step_err_mhz"] = settling_error(t, vd, T_TRIAL, f_ref[CODE_TRIAL])

    # stress in operation (the settled runs: the 4.00 GHz code and the band's
    # ends; the short points start from a neighbour's loop state, so their
    # swing is not the regulated one) and through the start-up
    op = {g: 0.0 for g in GROUPS}
    for tag in ("lock", "edge0", "edge15"):
        for g, v in stress_groups(stress[f"{tag}.0"]).items():
            op[g] = max(op[g], v)
    st = stress_groups(stress["start"])
    for g in GROUPS:
        fig[f"stress_{g}_v"] = op[g]
        fig[f"stress_start_{g}_v"] = st[g]

    # drift at the 4.00 GHz code, vmid
    fd = []
    for tag, temp in drift_runs:
        t, (vd,) = wave(tag)
        fd.append(frequency(t, vd, T_DRIFT_MEAS, T_DRIFT) / 1e6)
    fig["drift_mhz"] = drift(fd)

    # tail impedance at f0 and 2f0 (f0 the 4.00 GHz code at vmid)
    z = read_wrdata(os.path.join(folder, "ztail.dat"))
    fz, mag = np.array(z[0]), np.array(z[1])
    f0 = f[k4, 1] * 1e6
    fig["z_tail_f0_ohm"] = float(np.interp(f0, fz, mag))
    fig["z_tail_2f0_ohm"] = float(np.interp(2 * f0, fz, mag))

    # table figures
    fig["f_code0_vmid_mhz"], fig["f_code15_vmid_mhz"] = f[0, 1], f[15, 1]
    j = k4 + 1 if (f[k4, 1] > F_HI and k4 < 15) or k4 == 0 else k4 - 1
    fig["step_4000_mhz"] = abs(f[k4, 1] - f[j, 1])

    ru_self = resource.getrusage(resource.RUSAGE_SELF)
    ru_kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["cpu_s"] = ru_self.ru_utime + ru_self.ru_stime + ru_kids.ru_utime + ru_kids.ru_stime
    report(fig)


if __name__ == "__main__":
    main(body)
