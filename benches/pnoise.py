import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from olas_spice import SPICEINIT, SimError, level  # noqa: E402

# NODES THE ESTIMATE READS
# The vco level is instance xv in every deck below. A redesign of the VCO
# changes this block and nothing else.
TANK = ("outp", "outn")           # L1, M1/M2 drains, varactors, bank
GATE = ("xv.gp", "xv.gn")         # L3, M3/M4 drains, M1/M2 gates
L_TANK = 1.5e-9                   # L1 differential: q_max = A / (w0^2 L1), and the kicks
CORE_CURRENT = "l.xv.xcoil.l4#branch"   # the core's DC current, in the tail coil
# nodes joined by a coil alone to a source or to a node .ic holds (L1 to
# the rail vct, L3 to L3's tap, L4 to the tail source's drain tr)
IC_FREE = TANK + GATE + ("xv.tail",)
# nodes the decks drive from sources
DRIVEN = {"0", "vdd", "en", "vint_c", "vctrl", "b0", "b1", "b2", "b3"}

# Low-frequency nodes that frequency-modulate the VCO:
#   name: (nodes, kind, devices, node stepped)
# A pair of nodes are mirror images and share one sensitivity. Kind "v" is
# a bias node of a tank capacitance: its sensitivity holds the other kind-v
# nodes, and their noise is summed with its correlations. Kind "a" moves
# the amplitude (a regulated rail, a gate bias): its sensitivity lets every
# node follow, as the rectified bias nodes do. Both take the nodes' own
# noise voltage. Kind "i" is the core's current, from the listed devices.
# A regulated node is stepped through its regulator's input.
# The varactor taps vb1..vb4 and the bank levels vh, vlo reach the tank only
# through the varactor gates and the switch nodes, so their noise is in
# those nodes' and they are no entries of their own.
_AMPLITUDE_LOOP = (r"^xv\.xm(t|d|vd|vs|tn|tp|voff|s1|s2|sk|dl|r|rk|lt|le|la|lb|lc|ld)\.",
                   r"^xv\.xm(cs|mx|pdc|ks|pc)\.", r"^xv\.xrdl\.", r"^xv\.xm(pu|pd)\.",
                   r"^xb\.")
FM_NODES = {
    "var1": (("xv.xcore.gvp1", "xv.xcore.gvn1"), "v", (), "xv.xcore.gvp1"),
    "var2": (("xv.xcore.gvp2", "xv.xcore.gvn2"), "v", (), "xv.xcore.gvp2"),
    "var3": (("xv.xcore.gvp3", "xv.xcore.gvn3"), "v", (), "xv.xcore.gvp3"),
    "var4": (("xv.xcore.gvp4", "xv.xcore.gvn4"), "v", (), "xv.xcore.gvp4"),
    "bank0": (("xv.xcore.sb0p", "xv.xcore.sb0n"), "v", (), "xv.xcore.sb0p"),
    "bank1": (("xv.xcore.sb1p", "xv.xcore.sb1n"), "v", (), "xv.xcore.sb1p"),
    "bank2": (("xv.xcore.sb2p", "xv.xcore.sb2n"), "v", (), "xv.xcore.sb2p"),
    "bank3": (("xv.xcore.sb3p", "xv.xcore.sb3n"), "v", (), "xv.xcore.sb3p"),
    "gtap": (("xv.gtap",), "a", (), "vint"),
    "rail": (("xv.vct",), "a", (), "xv.vgf"),
    "tail": (("xv.tr",), "i", _AMPLITUDE_LOOP, "xv.tr"),
}


def fm_nodes():
    """Every node of the FM list, once."""
    return [nd for fm in FM_NODES.values() for nd in fm[0]]


# Noise sources as reported: first pattern that matches a device's path
# wins.
SOURCES = [
    ("core_m12", r"^xv\.xcore\.xm[12]\."),
    ("core_m34", r"^xv\.xcore\.xm[34]\."),
    ("coil", r"^xv\.xcoil\."),
    ("varactor", r"^xv\.xcore\.x(v|rv|cv)[pn]\d"),
    ("bank", r"^xv\.xcore\.x(sb|rb|ib[pn]|iv[pn]|cb)\d"),
    ("bank_levels", r"^xv\.xcore\.x(rl\d|ml|cb[hl])\."),
    ("ladder", r"^xv\.x(rr\d\w*|crb\d|csel)\."),
    ("amplitude_loop", _AMPLITUDE_LOOP[0]),
    ("amplitude_loop", _AMPLITUDE_LOOP[1]),
    ("amplitude_loop", _AMPLITUDE_LOOP[2]),
    ("gate_bias", r"^xv\.x(rtap|mg\w+|mfs|mfk|rg\d|cgb|cgg)\."),
    ("rail", r"^xv\.x(mps|mrr|rrr|rs|mrs|rf|cf|mfol|mrl|cct\d)\."),
    ("rail", r"^xv\.xm(pu|pd)\."),
    ("class_select", r"^xv\.x(mc\w|mb[pnqr]|mie|mip|msen)\."),
    ("bias", r"^xb\."),
    ("loads", r"^x(div|cvt|buf|pd)\."),
]
# core devices: their baseband noise is in the cyclostationary part
FM_EXCLUDE = r"^xv\.xcore\.xm[1-4]\."

# EFFORTS
# Kicks are given as (count, span): span 1 covers a whole period, 0.5 half
# of it, the other half following from the circuit's symmetry. kick is the
# charge, a share of the tank's charge swing.
# No unkicked run is made: a line through the kicked run's crossings stands
# in for one. The full effort's first kick waits 12 ns, because the phase
# still bends for about 15 ns after the .ic start and that bend would bias
# the steps of the early kicks.
EFFORTS = {
    "full": dict(steps=100, tank=(12, 0.5), gate=(12, 0.5), gap=2.0e-9, kick=0.01,
                 settle=1.2e-9, points=24, settle_run=100e-9,
                 settle_step=5e-12, fm_warm=4e-9, fm_window=4e-9, warm=12e-9),
    "model": dict(steps=64, tank=(6, 0.5), gate=(6, 0.5), gap=2.0e-9, kick=0.02,
                  settle=1.2e-9, points=12, settle_run=25e-9,
                  settle_step=10e-12, fm_warm=2e-9, fm_window=1.5e-9, warm=3e-9),
}
START_Q = 0.5e-12          # differential start kick
F_NOM = 4.0e9
FM_DV = 0.005              # FM step, volts on the node
FM_STEP = 50e-6            # A: FM step of kind "i" (2 % of the core current), the most of any
F_OFF = 1e6                # offset of the reported figures
F_LO = 1e6                 # baseband of the frozen flicker analysis
L_FORCE = 1e3              # henry: holds a node's bias, open at every offset


# RUNNING NGSPICE

def ngspice(folder, name, text):
    """Run a deck; return its log. Any error, abort or failed measure raises."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(folder, name), "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    with open(os.path.join(folder, name.rsplit(".", 1)[0] + ".log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|failed|aborted|timestep too small|undefined|singular"
                        r"|could not find a valid modelname|no such", ln, re.I)
           and not ln.lstrip().lower().startswith("warning")]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:8] or log.splitlines()[-8:])
        raise SimError(f"{folder}/{name} failed (exit {proc.returncode}):\n{tail}")
    return log


def echoed(log, tag, width):
    """Rows `tag v1 v2 ...` a deck echoed, as float lists of `width` values."""
    rows = []
    for ln in log.splitlines():
        parts = ln.split()
        if parts and parts[0] == tag:
            if len(parts) != width + 1:
                raise SimError(f"garbled row: {ln}")
            rows.append([float(p) for p in parts[1:]])
    return rows


def read_columns(path, count):
    """An ngspice wrdata file of `count` vectors as rows: the scale, then
    the vectors (wrdata repeats the scale before each); a short or garbled
    file raises."""
    if not os.path.exists(path):
        raise SimError(f"missing {path}")
    rows = []
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if not parts:
                continue
            if len(parts) != 2 * count:
                raise SimError(f"{path}: {len(parts)} fields where {2 * count} were expected")
            rows.append([float(parts[0])] + [float(p) for p in parts[1::2]])
    if len(rows) < 4:
        raise SimError(f"{path} holds no waveform")
    return np.array(rows).T


# MEASUREMENTS

def zero_crossings(t, v, direction=0):
    """Times where v crosses zero (linear between samples): rising for +1,
    falling for -1, both for 0."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise SimError("no waveform to cross")
    a, b = v[:-1], v[1:]
    up = (a < 0) & (b >= 0)
    down = (a >= 0) & (b < 0)
    pick = up if direction > 0 else down if direction < 0 else (up | down)
    i = np.nonzero(pick)[0]
    if i.size < 2:
        raise SimError("the waveform has fewer than two zero crossings")
    return t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])


def phase_at(rising, times):
    """Phase (rad, 0..2 pi) of each time since the last rising crossing,
    against the local period."""
    rising = np.asarray(rising, float)
    out = []
    for t in np.atleast_1d(times):
        k = np.searchsorted(rising, t) - 1
        if k < 0 or k + 1 >= rising.size:
            raise SimError(f"no whole period around t = {t:.4g} s")
        period = rising[k + 1] - rising[k]
        out.append(2 * math.pi * (t - rising[k]) / period)
    return np.array(out)


def phase_steps(cross, kicks, settle, period, ref=None):
    """Phase step (rad, advance positive) that each kick leaves.

    cross: zero crossings of the kicked run; ref: those of the run without
    kicks, or None, in which case a straight line through all crossings
    stands in for it. Between kicks, the crossings from `settle` after a
    kick up to the next kick are fitted with a line; a kick's step is the
    jump between the lines on both sides, taken at the kick's time."""
    cross = np.asarray(cross, float)
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= settle):
        raise SimError("kicks closer than their settling time")
    if ref is None:
        n = np.arange(cross.size)
        line = np.polyfit(n, cross, 1)
        lag = cross - np.polyval(line, n)
    else:
        ref = np.asarray(ref, float)
        if ref.size != cross.size:
            raise SimError(f"{cross.size} crossings against {ref.size} in the reference")
        lag = cross - ref
        if np.max(np.abs(lag)) > period / 4:
            raise SimError("the kicked run slipped against its reference")
    gap = np.diff(kicks).min()
    edges = np.concatenate([[kicks[0] - gap], kicks, [kicks[-1] + gap]])
    fits = []
    for j in range(kicks.size + 1):
        lo = edges[j] + (settle if j > 0 else 0.0)
        hi = edges[j + 1]
        m = (cross > lo) & (cross < hi)
        if m.sum() < 4:
            raise SimError(f"too few crossings ({m.sum()}) between kicks near {lo:.4g} s")
        fits.append(np.polyfit(cross[m] - hi, lag[m], 1))
    steps = []
    for i, t in enumerate(kicks):
        before = np.polyval(fits[i], t - edges[i + 1])
        after = np.polyval(fits[i + 1], t - edges[i + 2])
        steps.append(-2 * math.pi * (after - before) / period)
    return np.array(steps)


def periodic_interp(phases, values, x, half=False):
    """Values of a function of phase at phases x, linear between samples,
    periodic in 2 pi. With half=True the samples cover half a period and
    f(p + pi) = -f(p) gives the rest."""
    p = np.mod(np.asarray(phases, float), 2 * math.pi)
    y = np.asarray(values, float)
    if p.size < 2 or p.size != y.size:
        raise SimError("too few ISF samples")
    if half:
        p = np.concatenate([p, np.mod(p + math.pi, 2 * math.pi)])
        y = np.concatenate([y, -y])
    order = np.argsort(p)
    p, y = p[order], y[order]
    p = np.concatenate([p[-1:] - 2 * math.pi, p, p[:1] + 2 * math.pi])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(np.asarray(x, float), 2 * math.pi), p, y)


def dbc(power):
    """10 log10 of a positive single-sideband ratio."""
    if not power > 0 or not math.isfinite(power):
        raise SimError(f"phase noise of {power!r} cannot be expressed in dBc/Hz")
    return 10 * math.log10(power)


def cyclo_l(gamma_sq_s, q_max, f_off=F_OFF):
    """L at f_off (ratio) of a cyclostationary white source: the mean over
    the period of Gamma(t)^2 S_i(t) (A^2/Hz, single-sided), so
    L = <Gamma^2 S_i> / (2 q_max^2 (2 pi f_off)^2)."""
    m = float(np.mean(gamma_sq_s))
    if q_max <= 0:
        raise SimError("q_max must be positive")
    return m / (2 * q_max ** 2 * (2 * math.pi * f_off) ** 2)


def flicker_l(gamma_amp, q_max, f_off=F_OFF):
    """L at f_off (ratio) of baseband noise through the effective ISF's DC
    value: gamma_amp(t) is the signed Gamma_eff(t) sqrt(S(t)) at f_off."""
    dc = float(np.mean(gamma_amp))
    return dc ** 2 / (2 * q_max ** 2 * (2 * math.pi * f_off) ** 2)


def fm_l(k_hz_per_unit, noise_density, f_off=F_OFF):
    """L at f_off (ratio) of a node that frequency-modulates the VCO:
    (K v_n)^2 / (2 f_off^2)."""
    return (k_hz_per_unit * noise_density) ** 2 / (2 * f_off ** 2)


def fm_sources(fm_each, k_fm):
    """dBc/Hz at F_OFF of each FM entry from its (white, flicker) frequency
    noise, and the entries whose sensitivity came out exactly 0."""
    sources, unresolved = {}, []
    for name, (white, flicker) in fm_each.items():
        if not all(math.isfinite(x) and x >= 0 for x in (white, flicker)):
            raise SimError(f"FM entry {name}: frequency noise {white!r}, {flicker!r}")
        if k_fm.get(name) == 0:
            unresolved.append(name)
            continue
        sources[f"fm_{name}"] = dbc(fm_l(1.0, white) + fm_l(1.0, flicker))
    return sources, unresolved


def flicker_corner(l_white, l_flicker, f_off=F_OFF):
    """Offset where the 1/f^3 part meets the 1/f^2 part, both given at f_off."""
    if l_white <= 0 or l_flicker < 0:
        raise SimError("white and flicker parts must be positive")
    return f_off * l_flicker / l_white


def spectrum(est, offsets_hz):
    """L(f) in dBc/Hz: 1/f^2 from the 1 MHz figure with the 1/f^3 corner."""
    corner = est["flicker_corner_hz"]
    total = 10 ** (est["pn_1mhz_dbc"] / 10)
    white = total / (1 + corner / F_OFF)
    f = np.asarray(offsets_hz, float)
    if np.any(f <= 0):
        raise SimError("offsets must be positive")
    return 10 * np.log10(white * (F_OFF / f) ** 2 * (1 + corner / f))


# NOISE FILES

NOISE_LINE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
MOS_PARTS = ("id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb",
             "rbdb", "igs", "igd", "igb")


def read_noise(path):
    """A `print all` of one-frequency noise: {device path: (total, flicker)}
    in output units a root hertz, and the whole. The devices' totals must
    add up to the whole."""
    if not os.path.exists(path):
        raise SimError(f"missing {path}")
    total, flicker, whole = {}, {}, None
    with open(path) as f:
        for ln in f:
            if not ln.strip():
                continue
            m = NOISE_LINE.match(ln)
            if not m:
                raise SimError(f"{path}: unreadable line {ln.strip()[:60]}")
            name, val = m.group(1), float(m.group(2))
            if name == "onoise_spectrum":
                whole = val
            elif name in ("frequency", "inoise_spectrum"):
                continue
            elif name.startswith("onoise.m."):
                rest = name[len("onoise.m."):]
                head, _, part = rest.rpartition(".")
                if part == "1overf":
                    flicker[head] = val
                elif part not in MOS_PARTS:
                    total[rest] = val
            elif name.startswith("onoise_"):
                rest = name[len("onoise_"):]
                rest = rest.split(".", 1)[1] if "." in rest else rest
                if rest.endswith("_1overf"):
                    flicker[rest[:-len("_1overf")]] = val
                elif not rest.endswith("_thermal"):
                    total[rest] = val
            else:
                raise SimError(f"{path}: unknown noise entry {name}")
    if whole is None or not total:
        raise SimError(f"{path} holds no noise spectrum")
    devices = {d: (v, flicker.get(d, 0.0)) for d, v in total.items()}
    added = math.sqrt(sum(v[0] ** 2 for v in devices.values()))
    if abs(added - whole) > 0.02 * whole + 1e-30:
        raise SimError(f"{path}: devices add up to {added:.4g}, not {whole:.4g}")
    return devices, whole


def group_of(device):
    for name, pattern in SOURCES:
        if re.search(pattern, device):
            return name
    return "other"


# DECKS

def bits(code):
    return "\n".join(f"Vb{k} b{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4))



def top_deck(corner, code, vctrl):
    """The VCO level with the real bias, loaded by the divider's CML /2
    and the output buffer."""
    return f"""{corner.includes()}.include {level("vco")}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vcls vint_c 0 {{vdd}}
{bits(code)}
* vctrl held as the loop holds it: its noise is the loop model's, and a
* filter here would take 30 ns to absorb the varactors' rectified charge
Vvc vctrl 0 {vctrl:.6g}
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
* pump's input diode on iref
Xpd iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xv outp outn vctrl b3 b2 b1 b0 en vdd 0 ivco vint olas_vco
* divider's first stage and its converter; the first TSPC clock as 5 fF
Xdiv outp outn c2p c2n en icml vdd 0 olas_cml_div2
Xcvt c2p c2n k0 vdd 0 olas_cml2cmos
Ck0 k0 0 5f
* output buffer on the ADC's pins, 200 fF a side
Xbuf outp outn clkp clkn en ibuf vdd 0 olas_outbuf
Cadp clkp 0 200f
Cadn clkn 0 200f
"""


def start_kick(t0=0.1e-9):
    """A differential charge that sets the tank near its amplitude."""
    i = 2 * START_Q / 20e-12
    return f"Ist outn outp pwl(0 0 {t0:.4g} 0 {t0 + 10e-12:.4g} {i:.4g} {t0 + 20e-12:.4g} 0)\n"


def ic_line(ic, skip=()):
    items = [f"v({n})={v:.7g}" for n, v in sorted(ic.items()) if n not in skip]
    lines, line = [], ".ic"
    for it in items:
        if len(line) + len(it) > 200:
            lines.append(line)
            line = "+"
        line += " " + it
    lines.append(line)
    return "\n".join(lines) + "\n"


def window_dump(nodes, count, name):
    """Control lines that write the last `count` samples of nodes."""
    out = ["set src = $curplot", "let n = length(time)", f"let lo = n - {count}",
           "let hi = n - 1", "setplot new", "let tt = {$src}.time[{$src}.lo,{$src}.hi]"]
    cols = ["tt"]
    for i, nd in enumerate(nodes):
        out.append(f"let w{i} = {{$src}}.v({nd})[{{$src}}.lo,{{$src}}.hi]")
        cols.append(f"w{i}")
    out.append(f"wrdata {name} " + " ".join(cols))
    out.append("setplot {$src}")
    return "\n".join(out) + "\n"


# SESSIONS

def read_values(path):
    """`name = value` lines of an ngspice `print all` (an operating point)."""
    if not os.path.exists(path):
        raise SimError(f"missing {path}")
    values = {}
    with open(path) as f:
        for ln in f:
            m = NOISE_LINE.match(ln)
            if m:
                values[m.group(1)] = float(m.group(2))
    if not values:
        raise SimError(f"{path} holds no values")
    return values


def operating_point(corner, folder, code, vctrl):
    """DC operating point: every node's value, the MOSFET nodes (for the
    frozen decks), each device's channel nodes, and each FM node's step
    (FM_DV across its DC resistance at 1 kHz, at most FM_STEP; FM_STEP for
    kind i), drawn out of the node, which a regulator's pass device can
    give, with the DC shift of every node under it."""
    names = list(FM_NODES)
    tests = "".join(f"Ifm{k} 0 {FM_NODES[n][3]} dc 0 ac 0\n" for k, n in enumerate(names))
    text = (f"* pn: operating point\n{top_deck(corner, code, vctrl)}{tests}.control\n"
            "op\nprint all > op.txt\nlisting e > listing.txt\n.endc\n.end\n")
    ngspice(folder, "op.sp", text)
    dc = read_values(os.path.join(folder, "op.txt"))
    mos, chan = set(), {}
    with open(os.path.join(folder, "listing.txt")) as f:
        for ln in f:
            m = re.match(r"\s*\d+\s*:\s*([mr])\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", ln)
            if m and m.group(1) == "m":
                mos.update(m.group(3, 4, 5, 6))
                chan[m.group(2)] = (m.group(3), m.group(5))
            elif m:
                chan[m.group(2)] = (m.group(3), m.group(4))
    if not mos:
        raise SimError("the operating point listed no devices")

    ctl = []
    for k, n in enumerate(names):
        if FM_NODES[n][1] == "i":
            ctl.append(f"let step = {-FM_STEP:g}")
        else:
            ctl += [f"alter ifm{k} acmag = 1", "ac lin 1 1e3 1e3",
                    f"let step = -{FM_DV:g} / vm({FM_NODES[n][3]})",
                    f"alter ifm{k} acmag = 0", f"if step < {-FM_STEP:g}", f"let step = {-FM_STEP:g}",
                    "end"]
        ctl += [f"echo step {k} $&step", f"alter ifm{k} dc = $&step", "op",
                f"print all > op{k}.txt", f"alter ifm{k} dc = 0", "destroy all"]
    text = (f"* pn: FM steps\n{top_deck(corner, code, vctrl)}{tests}{nodeset_line(dc)}"
            ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    log = ngspice(folder, "steps.sp", text)
    steps = {names[int(k)]: v for k, v in echoed(log, "step", 2)}
    if len(steps) != len(names) or any(not -FM_STEP * 1.0001 <= v < 0 for v in steps.values()):
        raise SimError(f"FM steps not set: {steps}")
    shifts = {}
    for k, n in enumerate(names):
        run = read_values(os.path.join(folder, f"op{k}.txt"))
        shifts[n] = {nd: run[nd] - dc[nd] for nd in dc if nd in run}
    return dc, sorted(mos - DRIVEN), chan, steps, shifts


def nodeset_line(dc):
    """A .nodeset of every node at its operating point: each later operating
    point then converges without source stepping."""
    return ic_line({n: v for n, v in dc.items() if "#" not in n}).replace(".ic", ".nodeset", 1)


def settle(corner, folder, code, vctrl, length, step, mos, dc):
    """A coarse run to the steady state: the slow nodes' mean values over
    its last periods, the later runs' .ic."""
    count = int(3 / F_NOM / step)
    text = (f"* pn: settle to the steady state\n{top_deck(corner, code, vctrl)}{start_kick()}"
            + nodeset_line(dc) + ".option method=trap\n"
            f".save {' '.join(f'v({n})' for n in mos)} v(outp) v(outn)\n.control\n"
            f"tran {step:.4g} {length:.4g} 0 {step:.4g}\n"
            + window_dump(list(mos) + list(TANK), count, "settle.dat") + ".endc\n.end\n")
    ngspice(folder, "settle.sp", text)
    cols = read_columns(os.path.join(folder, "settle.dat"), len(mos) + len(TANK) + 1)
    t, vals = cols[1], cols[2:]
    vd = vals[-2] - vals[-1]
    zero_crossings(t, vd, +1)
    if np.max(np.abs(vd)) < 0.1:
        raise SimError(f"no oscillation at code {code}, vctrl {vctrl:.3f} V")
    return {n: float(np.mean(v)) for n, v in zip(mos, vals[:len(mos)]) if n not in IC_FREE}


def trap_period(period, steps):
    """Period that trap integration gives at `steps` a cycle (its phase
    error) for a true period."""
    w = 2 * math.pi / steps
    return period * (w / 2) / math.atan(w / 2)


def true_frequency(period, steps):
    """Frequency from a period simulated at `steps` a cycle."""
    return trap_period(1.0, steps) / period


def frequency(corner, folder, code, vctrls, tag=""):
    """Free-running frequency (Hz, trap's phase error at 50 steps a cycle
    removed) at each vctrl, one short run each in one session."""
    h = 1 / F_NOM / 50
    t0, t1 = 6e-9, 12e-9
    ncyc = int((t1 - t0) * F_NOM * 0.85)
    ctl = []
    for k, vc in enumerate(vctrls):
        ctl += ["reset", f"alter vvc dc = {vc:.6g}", f"tran {h:.4g} {t1:.4g} 0 {h:.4g}",
                "let vd = v(outp)-v(outn)",
                f"meas tran ta when vd=0 rise=1 td={t0:.4g}",
                f"meas tran tz when vd=0 rise={ncyc + 1} td={t0:.4g}",
                f"echo fr {k} $&ta $&tz", "destroy all"]
    text = (f"* pn: frequency of code {code}\n{top_deck(corner, code, vctrls[0])}{start_kick()}"
            ".option method=trap\n.save v(outp) v(outn)\n.control\n"
            + "\n".join(ctl) + "\n.endc\n.end\n")
    rows = echoed(ngspice(folder, f"freq{code:02d}{tag}.sp", text), "fr", 3)
    if len(rows) != len(vctrls):
        raise SimError(f"code {code}: {len(rows)} of {len(vctrls)} frequencies measured")
    return [true_frequency((tz - ta) / ncyc, 50) for _, ta, tz in rows]


def fm_sensitivities(corner, folder, code, vctrl, ic, steps, shifts, effort):
    """A run without a step and one with each FM node's DC step, all from
    the steady state (each step's DC shift added to the settled values).
    Returns the reference's frequency (trap's error at 50 steps a cycle
    removed) and amplitude, and the rows (frequency, amplitude, mean of
    every FM node) of the runs."""
    e = EFFORTS[effort]
    names = list(FM_NODES)
    nodes = fm_nodes()
    t0 = e["fm_warm"]
    t1 = t0 + e["fm_window"]
    ncyc = int(e["fm_window"] * F_NOM * 0.85)
    h = 1 / F_NOM / 50
    rows = []
    for run in [None] + names:
        tests = "".join(f"Ifm{k} 0 {FM_NODES[n][3]} dc {steps[n] if n == run else 0:.6g}\n"
                        for k, n in enumerate(names))
        start = dict(ic) if run is None else {nd: v + shifts[run][nd] for nd, v in ic.items()}
        ctl = [f"tran {h:.4g} {t1:.4g} 0 {h:.4g}", "let vd = v(outp)-v(outn)",
               f"meas tran ta when vd=0 rise=1 td={t0:.4g}",
               f"meas tran tz when vd=0 rise={ncyc + 1} td={t0:.4g}",
               f"let df = {ncyc} / (tz - ta) - {F_NOM:g}",
               f"meas tran amp max vd from={t0:.4g} to={t1:.4g}"]
        ctl += [f"meas tran a{j} avg v({nd}) from={t0:.4g} to={t1:.4g}"
                for j, nd in enumerate(nodes)]
        ctl.append("echo fm $&df $&amp " + " ".join(f"$&a{j}" for j in range(len(nodes))))
        text = (f"* pn: FM sensitivity, {run or 'reference'}\n{top_deck(corner, code, vctrl)}"
                f"{tests}{start_kick()}" + ic_line(start) + ".option method=trap\n"
                f".save v(outp) v(outn) {' '.join(f'v({nd})' for nd in nodes)}\n.control\n"
                + "\n".join(ctl) + "\n.endc\n.end\n")
        got = echoed(ngspice(folder, f"fm_{run or 'ref'}.sp", text), "fm", 2 + len(nodes))
        if len(got) != 1:
            raise SimError(f"FM run {run or 'reference'} printed {len(got)} results")
        rows.append([F_NOM + got[0][0]] + got[0][1:])
    return true_frequency(1 / rows[0][0], 50), rows[0][1], rows


def fm_partials(rows, steps, shifts):
    """Sensitivities from the FM runs (Hz/V, or Hz/A for kind i). The
    kind-v runs are solved together: each one's frequency change is the sum
    over the kind-v entries of a sensitivity times that entry's measured
    shift (both nodes of a pair), which gives each with the others held.
    Kinds a and i take their own run's change over their own step."""
    names = list(FM_NODES)
    nodes = fm_nodes()
    ref = np.array(rows[0][2:])
    moved, df = {}, {}
    for j, run in enumerate(names):
        moved[run] = dict(zip(nodes, np.array(rows[j + 1][2:]) - ref))
        df[run] = rows[j + 1][0] - rows[0][0]
        if FM_NODES[run][1] != "i":
            node = FM_NODES[run][0][0]
            expect = shifts[run][node]
            if expect == 0 or not 0.2 < moved[run][node] / expect < 5:
                raise SimError(f"FM node {run} moved {moved[run][node] * 1e3:.3g} mV where "
                               f"{expect * 1e3:.3g} mV was expected")

    def own(run, name):
        return sum(moved[run][nd] for nd in FM_NODES[name][0])
    out = {}
    bias = [n for n in names if FM_NODES[n][1] == "v"]
    if bias:
        matrix = np.array([[own(run, name) for name in bias] for run in bias])
        scale = np.abs(matrix).max(axis=0)
        if np.any(scale == 0) or np.linalg.cond(matrix / scale) > 1e6:
            raise SimError("the FM runs do not separate the FM nodes")
        out.update(zip(bias, np.linalg.solve(matrix, [df[n] for n in bias])))
    for n in names:
        if FM_NODES[n][1] == "a":
            out[n] = df[n] / own(n, n)
        elif FM_NODES[n][1] == "i":
            out[n] = df[n] / steps[n]
    return out


def fm_noise(corner, folder, code, vctrl, k_fm, dc):
    """Noise at F_OFF of each FM entry from .noise at the DC operating point,
    as frequency noise (Hz/rt(Hz), white and flicker parts): kinds v and a
    as the sensitivity times the noise of its nodes' sum, kind i as the
    listed devices' current. Also the sum over the kind-v entries, each
    device's noise through all of them at once (correlations kept)."""
    names = list(FM_NODES)
    weighted = [n for n in names if FM_NODES[n][1] == "v"]
    pairs = [(n, nd) for n in weighted for nd in FM_NODES[n][0]]
    lines, prev = [], "0"
    for j, (n, nd) in enumerate(pairs):
        out = "fmsum" if j == len(pairs) - 1 else f"fms{j}"
        lines.append(f"Efm{j} {out} {prev} {nd} 0 {k_fm[n]:.6g}")
        prev = out
    voltages = [n for n in names if FM_NODES[n][1] in ("v", "a")]
    for m, n in enumerate(voltages):
        prev = "0"
        for i, nd in enumerate(FM_NODES[n][0]):
            out = f"fmv{m}" if i == len(FM_NODES[n][0]) - 1 else f"fmv{m}_{i}"
            lines.append(f"Efv{m}_{i} {out} {prev} {nd} 0 1")
            prev = out
    ctl = []
    for m, n in enumerate(voltages):
        ctl += [f"noise v(fmv{m}) vnin lin 1 {F_OFF:g} {F_OFF:g} 1", f"print all > fmn{m}.txt",
                "destroy all"]
    ctl += [f"noise v(fmsum) vnin lin 1 {F_OFF:g} {F_OFF:g} 1", "print all > fmsum.txt",
            "destroy all"]
    currents = [n for n in names if FM_NODES[n][1] == "i"]
    tests = "".join(f"Iz{j} 0 {FM_NODES[n][0][0]} dc 0 ac 0\n" for j, n in enumerate(currents))
    for j, n in enumerate(currents):
        node = FM_NODES[n][0][0]
        ctl += [f"noise v({node}) vnin lin 1 {F_OFF:g} {F_OFF:g} 1", f"print all > fmi{j}.txt",
                "destroy all", f"alter iz{j} acmag = 1", f"ac lin 1 {F_OFF:g} {F_OFF:g}",
                f"let rz = vm({node})", f"echo zt {j} $&rz", f"alter iz{j} acmag = 0",
                "destroy all"]
    text = (f"* pn: FM node noise\n{top_deck(corner, code, vctrl)}{tests}"
            "Vnin nin 0 dc 0 ac 1\nRnin nin 0 1k\n" + "\n".join(lines) + "\n"
            + nodeset_line(dc) + ".control\n"
            + "\n".join(ctl) + "\n.endc\n.end\n")
    log = ngspice(folder, "fmnoise.sp", text)
    z = {currents[int(j)]: v for j, v in echoed(log, "zt", 2)}
    if len(z) != len(currents) or any(v <= 0 for v in z.values()):
        raise SimError("impedance of an FM current node not measured")

    def parts(path, keep):
        devices, _ = read_noise(path)
        kept = [v for d, v in devices.items() if keep(d)]
        return (math.sqrt(sum(max(t * t - fl * fl, 0.0) for t, fl in kept)),
                math.sqrt(sum(fl * fl for _, fl in kept)))

    out = {}
    for m, n in enumerate(voltages):
        w, f = parts(os.path.join(folder, f"fmn{m}.txt"), lambda d: not re.search(FM_EXCLUDE, d))
        out[n] = (abs(k_fm[n]) * w, abs(k_fm[n]) * f)
    for j, n in enumerate(currents):
        own = FM_NODES[n][2]
        w, f = parts(os.path.join(folder, f"fmi{j}.txt"),
                     lambda d: any(re.search(p, d) for p in own))
        out[n] = (abs(k_fm[n]) * w / z[n], abs(k_fm[n]) * f / z[n])
    total = parts(os.path.join(folder, "fmsum.txt"), lambda d: not re.search(FM_EXCLUDE, d))
    return out, total


def kick_schedule(period, effort):
    """Kick times and ports: tank kicks, then gate kicks, each a whole number
    of periods after the last plus its share of the span."""
    e = EFFORTS[effort]
    gap = max(1, round(e["gap"] / period)) * period
    kicks, t = [], e["warm"]
    for port, (count, span) in (("tank", e["tank"]), ("gate", e["gate"])):
        for i in range(count):
            kicks.append((t + span * period * i / count, port))
            t += gap
    return kicks, gap


def pwl(times, peak, h):
    pts = ["0 0"]
    for t in times:
        pts.append(f"{t - h:.6e} 0 {t:.6e} {peak:.6g} {t + h:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def isf(corner, folder, code, vctrl, ic, f_hz, amp, effort, mos):
    """Charge kicks into the tank and the gate coil in one transient.
    Returns the ISFs (phase, Gamma) of both ports, q_max and a window of
    every MOSFET node over two periods before the first kick."""
    e = EFFORTS[effort]
    period = trap_period(1 / f_hz, e["steps"])
    h = period / e["steps"]
    kicks, gap = kick_schedule(period, effort)
    dq = e["kick"] * amp / ((2 * math.pi * f_hz) ** 2 * L_TANK)
    peak = dq / h
    tank = [t for t, p in kicks if p == "tank"]
    gate = [t for t, p in kicks if p == "gate"]
    t_end = kicks[-1][0] + gap
    t_win = kicks[0][0] - 4 * h
    count = int(2.2 * period / h)
    dump = list(mos) + list(TANK) + list(GATE)
    ctl = [f"stop when time > {t_win:.6e}", f"tran {h:.6e} {t_end:.6e} 0 {h:.6e}",
           window_dump(dump, count, "win_kick.dat").rstrip(), "delete all", "resume",
           "let vd = v(outp)-v(outn)", f"let vg = v({GATE[0]})-v({GATE[1]})",
           "wrdata isf_kick.dat vd vg"]
    text = (f"* pn: impulse sensitivity, {effort}\n{top_deck(corner, code, vctrl)}"
            f"{start_kick()}Ikt {TANK[1]} {TANK[0]} {pwl(tank, peak, h)}\n"
            f"Ikg {GATE[1]} {GATE[0]} {pwl(gate, peak, h)}\n" + ic_line(ic)
            + ".option method=trap\n"
            f".save {' '.join(f'v({n})' for n in dump)}\n.control\n"
            + "\n".join(ctl) + "\n.endc\n.end\n")
    ngspice(folder, "isf.sp", text)
    return read_isf(folder, kicks, period, h, dq, effort, dump)


def read_isf(folder, kicks, period, h, dq, effort, dump):
    """The ISF run's waveforms turned into both ports' ISFs."""
    e = EFFORTS[effort]
    t_end = kicks[-1][0] + max(1, round(e["gap"] / period)) * period
    t, vd, vg = read_columns(os.path.join(folder, "isf_kick.dat"), 2)
    if t[-1] < t_end * 0.999:
        raise SimError(f"the ISF run stopped at {t[-1]:.4g} s of {t_end:.4g} s")
    cross = zero_crossings(t, vd)
    rising = zero_crossings(t, vd, +1)
    times = np.array([k for k, _ in kicks])
    steps = phase_steps(cross, times, e["settle"], period)
    phases = phase_at(rising, times)

    win = read_columns(os.path.join(folder, "win_kick.dat"), len(dump) + 1)
    wt, wv = win[1], dict(zip(dump, win[2:]))
    wd = wv[TANK[0]] - wv[TANK[1]]
    a_win = float(np.max(np.abs(wd)))
    q_max = a_win * period ** 2 / ((2 * math.pi) ** 2 * L_TANK)
    is_tank = np.array([p == "tank" for _, p in kicks])
    gamma = steps * q_max / dq
    return dict(tank=(phases[is_tank], gamma[is_tank], e["tank"][1] < 1),
                gate=(phases[~is_tank], gamma[~is_tank], e["gate"][1] < 1),
                q_max=q_max, amp=a_win, period=period,
                window=(wt, wv, wd), dq=dq)


def bias_points(window, count):
    """Times of `count` points over one period from a rising crossing of the
    window, their phases and every node's value there."""
    wt, wv, wd = window
    rising = zero_crossings(wt, wd, +1)
    if rising.size < 2:
        raise SimError("the window holds no whole period")
    t0, period = rising[0], rising[1] - rising[0]
    times = t0 + period * np.arange(count) / count
    phases = 2 * math.pi * np.arange(count) / count
    values = [{n: float(np.interp(tk, wt, v)) for n, v in wv.items()} for tk in times]
    return phases, values, 1 / period


def frozen_noise(corner, folder, code, vctrl, mos, points, gammas, f_hz):
    """At each bias point: every MOSFET node held at its value through
    L_FORCE, the four coil ports held by DC sources, and .noise of
    Gamma_tank i_tank + Gamma_gate i_gate (each port's differential current)
    at the carrier and at F_LO. Returns per point {device: (total, flicker)}
    for both frequencies."""
    held = [n for n in mos if n not in TANK and n not in GATE]
    lines = [f"Vf{i} hf{i} 0 dc 0\nLf{i} hf{i} {n} {L_FORCE:g}" for i, n in enumerate(held)]
    ports = [("vpo0", TANK[0]), ("vpo1", TANK[1]), ("vpg0", GATE[0]), ("vpg1", GATE[1])]
    lines += [f"{v} {n} 0 dc 0" for v, n in ports]
    lines += ["Ho0 e1 0 vpo0 0.5", "Ho1 e2 e1 vpo1 -0.5", "Hg0 e3 e2 vpg0 0.5",
              "Hg1 e e3 vpg1 -0.5", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    ctl = []
    for k, (vals, (go, gg)) in enumerate(zip(points, gammas)):
        ctl += [f"alter vf{i} dc = {vals[n]:.7g}" for i, n in enumerate(held)]
        ctl += [f"alter {v} dc = {vals[n]:.7g}" for v, n in ports]
        ctl += [f"alter ho0 gain = {go / 2:.6g}", f"alter ho1 gain = {-go / 2:.6g}",
                f"alter hg0 gain = {gg / 2:.6g}", f"alter hg1 gain = {-gg / 2:.6g}"]
        for tag, f in (("w", f_hz), ("f", F_LO)):
            ctl += [f"noise v(e) vnin lin 1 {f:.6g} {f:.6g} 1", f"print all > n{tag}{k:02d}.txt",
                    "destroy all"]
    text = (f"* pn: frozen bias points\n{top_deck(corner, code, vctrl)}" + "\n".join(lines)
            + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    ngspice(folder, "frozen.sp", text)
    out = []
    for k in range(len(points)):
        out.append(tuple(read_noise(os.path.join(folder, f"n{tag}{k:02d}.txt"))[0]
                         for tag in ("w", "f")))
    return out


# ESTIMATE

def estimate(corner, folder, code, vctrl, effort="full"):
    """The VCO's phase noise at F_OFF: an estimate from the impulse
    sensitivity function (charge kicks) and .noise at frozen bias points,
    with the FM terms of the low-frequency nodes added."""
    if effort not in EFFORTS:
        raise SimError(f"effort {effort!r}: one of {', '.join(EFFORTS)}")
    e = EFFORTS[effort]
    os.makedirs(folder, exist_ok=True)
    dc, mos, chan, steps, shifts = operating_point(corner, folder, code, vctrl)
    i_core = abs(dc[CORE_CURRENT]) if CORE_CURRENT in dc else None
    if not i_core:
        raise SimError(f"no core current ({CORE_CURRENT}) at the operating point")
    ic = settle(corner, folder, code, vctrl, e["settle_run"], e["settle_step"], mos, dc)
    f_hz, amp, rows = fm_sensitivities(corner, folder, code, vctrl, ic, steps, shifts, effort)
    k_fm = fm_partials(rows, steps, shifts)
    fm_each, fm_sum = fm_noise(corner, folder, code, vctrl, k_fm, dc)
    res = isf(corner, folder, code, vctrl, ic, f_hz, amp, effort, mos)
    phases, values, f_win = bias_points(res["window"], e["points"])
    g_tank = periodic_interp(*res["tank"][:2], phases, half=res["tank"][2])
    g_gate = periodic_interp(*res["gate"][:2], phases, half=res["gate"][2])
    noise = frozen_noise(corner, folder, code, vctrl, mos, values,
                         list(zip(g_tank, g_gate)), f_win)

    q = res["q_max"]
    white, flick = {}, {}
    for k, (nw, nf) in enumerate(noise):
        for dev, (tot, _) in nw.items():
            white.setdefault(group_of(dev), np.zeros(len(noise)))[k] += tot ** 2
        for dev, (_, fl) in nf.items():
            nodes = chan.get(dev, ())
            gam = g_gate[k] if set(nodes) & set(GATE) and not set(nodes) & set(TANK) else g_tank[k]
            flick.setdefault(dev, np.zeros(len(noise)))[k] = math.copysign(fl, gam) if gam else 0.0
    l_white = {g: cyclo_l(v, q) for g, v in white.items()}
    l_flick = {}
    for dev, amp_t in flick.items():
        g = group_of(dev)
        l_flick[g] = l_flick.get(g, 0.0) + flicker_l(amp_t, q)
    l_fm_w = fm_l(1.0, fm_sum[0])
    l_fm_f = fm_l(1.0, fm_sum[1])
    for n in FM_NODES:
        if FM_NODES[n][1] != "v":
            l_fm_w += fm_l(1.0, fm_each[n][0])
            l_fm_f += fm_l(1.0, fm_each[n][1])
    w_total = sum(l_white.values()) + l_fm_w
    f_total = sum(l_flick.values()) + l_fm_f
    sources = {g: dbc(l_white.get(g, 0.0) + l_flick.get(g, 0.0))
               for g in sorted(set(l_white) | set(l_flick))
               if l_white.get(g, 0.0) + l_flick.get(g, 0.0) > 0}

    # An entry whose step left the frequency unchanged to the last digit
    # that meas keeps has a sensitivity of exactly 0. It is reported by
    # name and adds nothing, where dBc/Hz would fail on it.
    fm_src, unresolved = fm_sources(fm_each, k_fm)
    sources.update(fm_src)
    g_all = periodic_interp(*res["tank"][:2], np.linspace(0, 2 * math.pi, 720, endpoint=False),
                            half=res["tank"][2])
    return {"pn_1mhz_dbc": dbc(w_total + f_total), "f_hz": f_win, "amp_v": res["amp"],
            "flicker_corner_hz": flicker_corner(w_total, f_total),
            "sources": sources, "q_max_c": q,
            "isf_rms": float(np.sqrt(np.mean(g_all ** 2))),
            "fm_k": k_fm, "fm_unresolved": unresolved, "fm_total_dbc": dbc(l_fm_w + l_fm_f), "i_core_a": i_core,
            "isf_tank": res["tank"][:2], "isf_gate": res["gate"][:2], "effort": effort}
