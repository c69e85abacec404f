import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from olas_spice import SimError, main, need, read_wrdata, report, run  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))
PINS_INCLUDE = ".include benches/adc_pins.spice"

# RUNS
RUNS = (("400", 4.00e9), ("384", 3.84e9))   # wrdata file tag, frequency
COLUMNS = ("inp", "inn", "clkp", "clkn", "pinp", "pinn", "rdy", "vc", "i_vdd", "i_bias")

# JUDGING
WINDOW = 40e-9        # the judged span, at the end of each run
LOW, HIGH = 0.2, 0.8  # of vdd: a pin's edge must cross both, and is timed at their mean
INPUT_BAND = 0.1      # V differential: the tank input's edges must cross +-this
DRIFT_SPAN = 10e-9    # duty loop drift, vc over the last span


def deck_text(corner):
    """The deck template with the corner's header and cells after its title,
    and the ADC pins' file by its full path."""
    with open(os.path.join(BENCHES, "outbuf.sp")) as f:
        title, rest = f.read().split("\n", 1)
    if rest.count(PINS_INCLUDE) != 1:
        raise SimError(f"benches/outbuf.sp does not include the ADC pins once ({PINS_INCLUDE})")
    rest = rest.replace(PINS_INCLUDE, f".include {os.path.join(BENCHES, 'adc_pins.spice')}")
    return f"{title}\n{corner.includes()}{rest}"


# WAVEFORMS
def read_waves(path, names=COLUMNS):
    """A wrdata file written with wr_singlescale: time, then one column a
    name. A missing, empty, short or garbled file fails."""
    if not os.path.exists(path):
        raise SimError(f"missing waveform file {path}")
    try:
        columns = read_wrdata(path)
    except ValueError as err:
        raise SimError(f"garbled waveform file {path}: {err}")
    if len(columns) != len(names) + 1 or len({len(c) for c in columns}) != 1:
        raise SimError(f"{path} has {len(columns)} columns of unequal or wrong length, "
                       f"expected time and {len(names)}")
    waves = {"time": np.asarray(columns[0])}
    for name, column in zip(names, columns[1:]):
        waves[name] = np.asarray(column)
    t = waves["time"]
    if len(t) < 3 or not np.all(np.diff(t) > 0):
        raise SimError(f"{path}: time does not rise through the file")
    if not all(np.all(np.isfinite(w)) for w in waves.values()):
        raise SimError(f"{path} holds a value that is not a number")
    return waves


# MEASUREMENTS
def _crossings(t, v, level):
    """Sample indices k where v passes level between k and k + 1, and the
    interpolated times."""
    below = v < level
    k = np.nonzero(below[:-1] != below[1:])[0]
    return k, t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def edges(t, v, low, high):
    """Rising and falling edges of v, each as (time at the midpoint, time at
    low, time at high). An edge counts once v has gone from below low to
    above high, or back, so a runt is no edge; its times are v's last
    crossings of each level before it got there."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    state = np.full(len(v), -1)
    state[v >= high] = 1
    state[v < low] = 0
    last = np.where(state >= 0, np.arange(len(v)), 0)
    np.maximum.accumulate(last, out=last)
    state = state[last]
    j = np.nonzero((state[1:] != state[:-1]) & (state[:-1] >= 0))[0] + 1
    times = {}
    for name, level in (("mid", 0.5 * (low + high)), ("low", low), ("high", high)):
        k, tk = _crossings(t, v, level)
        times[name] = tk[np.searchsorted(k, j - 1, side="right") - 1] if len(j) else tk[:0]
    out = []
    for rising in (True, False):
        m = state[j] == (1 if rising else 0)
        out.append(np.stack([times["mid"][m], times["low"][m], times["high"][m]], axis=1))
    return out[0], out[1]


def slot_counts(times, f, t0, n):
    """Edges in each of n whole periods of a clock at f that fit in
    [t0, t0 + (n + 1)/f). The periods are placed half a period off the edges'
    mean phase, so an edge that wanders less than half a period keeps its own."""
    times = np.asarray(times, float)
    inside = times[(times >= t0) & (times < t0 + (n + 1) / f)]
    if len(inside) == 0:
        return np.zeros(n, int)
    phase = np.angle(np.mean(np.exp(2j * np.pi * f * inside))) / (2 * np.pi)
    first = (math.ceil(t0 * f - phase - 0.5) + phase + 0.5) / f
    return np.histogram(inside, bins=first + np.arange(n + 1) / f)[0]


def missed_edges(times, f, t0, n):
    """Periods among the n of slot_counts that hold no edge."""
    return int(np.sum(slot_counts(times, f, t0, n) == 0))


def cycle_duties(rises, falls, t0, t1):
    """High time over period, in %, of each cycle whose two rising edges
    lie in [t0, t1]."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    r = rises[(rises >= t0) & (rises <= t1)]
    if len(r) < 2:
        return np.zeros(0)
    k = np.searchsorted(falls, r[:-1], side="right")
    if np.any(k >= len(falls)) or np.any(falls[np.minimum(k, len(falls) - 1)] >= r[1:]):
        raise SimError("a cycle without a falling edge between its rising edges")
    return 100.0 * (falls[k] - r[:-1]) / (r[1:] - r[:-1])


def mean(t, y):
    """Time average of y over its samples (trapezoids)."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def high_share(t, v, level, t0, t1):
    """Share of [t0, t1] in % during which v is above level, by samples."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise SimError(f"no samples in {t0:g} to {t1:g} s")
    return 100.0 * mean(t[m], (v[m] > level).astype(float))


def worst(values):
    """The largest of values; none, or one that is not a number, fails."""
    values = [float(v) for v in values]
    if not values or any(math.isnan(v) for v in values):
        raise SimError(f"no worst of {values}")
    return max(values)


def ready_time(t, rdy, vdd):
    """When the bias's ready last rose past vdd/2; a run that ends with it
    low fails."""
    high = np.asarray(rdy) > 0.5 * vdd
    if not high[-1]:
        raise SimError("the bias is not ready at the end of the run")
    low = np.nonzero(~high)[0]
    return float(t[0] if len(low) == 0 else t[low[-1] + 1])


def judge(waves, f, vdd):
    """The ADC clock's figures of one run at frequency f: edges missing at
    each pin against the count f gives over the window, each cycle's duty,
    the slowest edges, power and the duty loop's drift. The window is the
    run's last WINDOW and one period more, after the bias is ready; an input
    from the tank that misses an edge there fails the run."""
    t = waves["time"]
    n = math.ceil(WINDOW * f - 1e-9)
    t1 = t[-1]
    t0 = t1 - (n + 1) / f
    ready = ready_time(t, waves["rdy"], vdd)
    if t0 < max(ready, t[0]):
        raise SimError(f"the window from {t0 * 1e9:.2f} ns starts before the bias is ready "
                       f"({ready * 1e9:.2f} ns) or the run ({t[0] * 1e9:.2f} ns)")
    out = {"ready_ns": ready * 1e9}

    # TANK INPUT
    din = waves["inp"] - waves["inn"]
    rises, _ = edges(t, din, -INPUT_BAND, INPUT_BAND)
    short = missed_edges(rises[:, 0], f, t0, n)
    if short:
        raise SimError(f"the tank input misses {short} of {n} rising edges at "
                       f"{f / 1e9:.2f} GHz: the run cannot judge the buffer")
    m = (t >= t0)
    out["in_swing_v"] = 0.5 * (din[m].max() - din[m].min())

    # ADC PINS
    missed, duties, rise, fall = [], [], [], []
    for pin in ("pinp", "pinn"):
        r, fl = edges(t, waves[pin], LOW * vdd, HIGH * vdd)
        missed.append(missed_edges(r[:, 0], f, t0, n))
        d = cycle_duties(r[:, 0], fl[:, 0], t0, t1)
        if len(d) == 0:
            d = np.array([high_share(t, waves[pin], 0.5 * vdd, t0, t1)])
        duties.append(d)
        r, fl = r[r[:, 0] >= t0], fl[fl[:, 0] >= t0]
        rise += list(r[:, 2] - r[:, 1])
        fall += list(fl[:, 1] - fl[:, 2])
    out["missed"] = worst(missed)
    both = np.concatenate(duties)
    out["duty_lo_pct"] = float(both.min())
    out["duty_hi_pct"] = float(both.max())
    out["duty_dev_pct"] = worst(abs(d - 50.0) for d in both)
    if rise and fall:
        out["rise_ps"], out["fall_ps"] = worst(rise) * 1e12, worst(fall) * 1e12

    # DRIVER OUTPUTS
    rise, fall = [], []
    for node in ("clkp", "clkn"):
        r, fl = edges(t, waves[node], LOW * vdd, HIGH * vdd)
        r, fl = r[r[:, 0] >= t0], fl[fl[:, 0] >= t0]
        rise += list(r[:, 2] - r[:, 1])
        fall += list(fl[:, 1] - fl[:, 2])
    if rise and fall:
        out["drv_rise_ps"], out["drv_fall_ps"] = worst(rise) * 1e12, worst(fall) * 1e12

    # POWER AND DRIFT
    supply, bias = -mean(t[m], waves["i_vdd"][m]), mean(t[m], waves["i_bias"][m])
    out["mw"] = (supply + bias) * vdd * 1e3
    out["ibuf_ua"] = bias * 1e6
    vc = waves["vc"]
    out["vc_drift_mv"] = abs(vc[-1] - np.interp(t1 - DRIFT_SPAN, t, vc)) * 1e3
    return out


def body(corner):
    figures, _ = run(os.path.join(corner.dir, "outbuf"), "outbuf.sp", deck_text(corner))
    out = {}
    for tag, f in RUNS:
        waves = read_waves(os.path.join(corner.dir, "outbuf", f"outbuf_{tag}.txt"))
        for name, value in judge(waves, f, corner.vdd).items():
            out[f"{name}_{tag}"] = value

    # ROWS AND SUMMARY
    out["missed_edges"] = worst(out[f"missed_{tag}"] for tag, _ in RUNS)
    out["duty_dev_pct"] = worst(out[f"duty_dev_pct_{tag}"] for tag, _ in RUNS)
    out["outbuf_mw"] = out["mw_400"]
    out.update(zip(("jitter_op_fs", "jitter_x1_fs", "jitter_fs", "cin_ff", "off_ua"),
                   need(figures, "jitter_op_fs", "jitter_x1_fs", "jitter_fs", "cin_ff", "off_ua")))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    out["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    report(out)


if __name__ == "__main__":
    main(body)
