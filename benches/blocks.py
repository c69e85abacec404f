import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from olas_spice import SimError, level, run  # noqa: E402
from vco import nodesets  # noqa: E402
import olas_model  # noqa: E402

# NODES RELIED ON
# The decks reach every block through its ports, except the divider delay,
# which walks back through the divider level's inner nodes (olas_divider,
# olas_divider_split) from fb to the tank.
DIV_STAGES = ("xdiv.xdiv.k3", "xdiv.xdiv.k2", "xdiv.xdiv.k1", "xdiv.xdiv.k0")
DIV_CML = ("xdiv.xdiv.c2p", "xdiv.xdiv.c2n")

# SIMULATION SETTINGS
STEP = 5e-12                  # 50 steps a cycle at 4 GHz, as the vco bench
STEP_START = 20e-12           # start-up deck, 12.5 steps a cycle (see startup)
NOISE_KICK = "pulse(0 0.1m {t} 10p 10p 100p 10n)"  # 10 fC every 10 ns stands for noise
T_READ = (0.3e-9, 2.8e-9)     # code table: frequency after a kick from the settled state
DV_POINT = 0.025              # vco_points: runs at vctrl -+ DV_POINT
T_POINT_READ = (20e-9, 30e-9)  # vco_points: frequency and swing once the kick has died out
F_POINT_TOL = 2e6             # vco_points: the read's two halves agree within this
T_SETTLE = 20e-9              # vco_points: leakage fitted from here to the vctrl step
T_STEP = 30.5e-9              # vco_points: vctrl steps here (0.5 ns ramp)
T_CHARGE = 10e-9              # charge counted this long after the step
C_BUF_IN = 8e-15              # output buffer's input a tank side (its cell's figure)
C_FB_ROUTE = 10e-15           # fb route to the logic and the PFD
C_TSPC_IN = 6e-15             # first TSPC stage's clock input and its wire
R_TANK = 200.0                # divider deck: the tank's resistance at f0, a side
T_ON_CYCLES = 2               # pump deck: aligned ref and fb cycles, the last measured
PHASE_SLOPE = 200e-12         # pump deck: fb moved -+ this for the charge per unit phase
PHASE_CYCLES = 6              # pump deck: cycles of each phase run, the last measured
STEP_PFD = 5e-12              # pump deck: PFD and pump transient
F_NOISE = (1e3, 1e9)          # pump .noise span


# MEASUREMENTS ON WAVEFORMS

def read_columns(path, count):
    """The first `count` columns of an ngspice wrdata file (wr_singlescale:
    time, then one column a vector); a short, unequal or unreadable row
    fails."""
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as err:
        raise SimError(f"cannot read {path}: {err}")
    if not rows:
        raise SimError(f"{path} holds no data")
    width = len(rows[0])
    if width < count or any(len(r) != width for r in rows):
        raise SimError(f"{path}: rows of unequal length or fewer than {count} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SimError(f"{path}: a value is not a number")
    return [data[:, k] for k in range(count)]


def crossings(t, v, threshold=0.0, rising=True):
    """Times where v crosses threshold in one direction, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float) - threshold
    if len(t) != len(v) or len(t) < 2:
        raise SimError("crossings: waveform too short or columns of unequal length")
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency(t, v, t0, t1, min_cycles=6):
    """Mean frequency of v between t0 and t1, from a straight-line fit of its
    rising zero crossings against their count."""
    tc = crossings(t, v)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) < min_cycles + 1:
        raise SimError(f"only {len(tc)} rising crossings between {t0 * 1e9:.2f} and "
                       f"{t1 * 1e9:.2f} ns: no oscillation")
    slope = np.polyfit(np.arange(len(tc)), tc, 1)[0]
    return 1.0 / slope


def peak(t, v, t0, t1):
    """Largest |v| between t0 and t1."""
    t, v = np.asarray(t), np.asarray(v)
    w = (t >= t0) & (t <= t1)
    if not w.any():
        raise SimError("no samples in the amplitude window")
    return float(np.abs(v[w]).max())


def charge(t, i):
    """Running integral of i over t (trapezoids)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    return np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])


def step_capacitance(t, vd, i_source, t_base, t_step, t_end, dv):
    """Small-signal capacitance behind a source that steps by dv at t_step.

    i_source is the ngspice current of the stepping source (positive into
    its + node, so the charge it delivers is -integral).  The charge is read
    at the tank's rising crossings, so its ripple at the oscillation cancels;
    the slope of the charge before the step (leakage) is taken out.
    """
    q = -charge(t, i_source)
    tc = crossings(t, vd)
    qc = np.interp(tc, t, q)
    base = (tc >= t_base) & (tc < t_step)
    if base.sum() < 4:
        raise SimError("too few cycles before the vctrl step")
    leak, q0 = np.polyfit(tc[base], qc[base], 1)
    before = tc[base][-1]
    after = tc[tc <= t_end]
    if len(after) == 0 or after[-1] < t_step + 0.5 * (t_end - t_step):
        raise SimError("the tank stopped after the vctrl step")
    t_last = after[-1]
    q_step = np.interp(t_last, tc, qc) - np.interp(before, tc, qc) - leak * (t_last - before)
    return q_step / dv, leak


def pulse_widths(t, v, level):
    """Widths of the high pulses of v (rising to falling crossing)."""
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    widths = []
    for tr in up:
        later = down[down > tr]
        if len(later):
            widths.append(later[0] - tr)
    return np.array(widths)


def settled_after(t, v, tol, final=None):
    """Time after which v stays within tol of final (default: its last
    value); 0 if it never leaves."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    final = v[-1] if final is None else final
    out = np.nonzero(np.abs(v - final) > tol)[0]
    if len(out) == 0:
        return float(t[0])
    if out[-1] == len(t) - 1:
        raise SimError("the waveform is still outside its band at the end of the run")
    return float(t[out[-1] + 1])


def settled_read(t, v, t0, t1, tol=F_POINT_TOL):
    """Frequency of v over [t0, t1], which must lie within tol of the
    frequency of each half of the span; a run still moving fails."""
    f = frequency(t, v, t0, t1)
    mid = 0.5 * (t0 + t1)
    halves = [frequency(t, v, a, b, min_cycles=4) for a, b in ((t0, mid), (mid, t1))]
    if abs(halves[1] - halves[0]) > tol:
        raise SimError(f"the VCO has not settled: {halves[0] / 1e6:.2f} then {halves[1] / 1e6:.2f} MHz "
                       f"over {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    return f


def cycles_between(tc, t0, t1):
    """Oscillation cycles between t0 and t1 from rising-crossing times,
    interpolated inside a cycle."""
    tc = np.asarray(tc, float)
    if len(tc) < 2 or t0 < tc[0] or t1 > tc[-1]:
        raise SimError("the crossings do not span the counting window")
    index = np.arange(len(tc))
    return float(np.interp(t1, tc, index) - np.interp(t0, tc, index))


# DECK PIECES

def _bits(prefix, code, vdd):
    return "\n".join(f"V{prefix}{k} {prefix}{k} 0 {((code >> k) & 1) * vdd:g}" for k in range(4))


DIODE = "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def _vco_top(corner, title, en_vco="{vdd}", vint_c="{vdd}", hold_filter=False):
    """Bias, VCO level and the tank's next stages: the CML divide-by-2 and
    its converter as transistors, the first TSPC stage's clock and the
    output buffer's input as their capacitance.  hold_filter adds the pump
    in hold and the filter on vctrl; otherwise vctrl is the bench's own."""
    load = ("Xcml outp outn c2p c2n en_vco icml vdd 0 olas_cml_div2\n"
            "Xcvt c2p c2n k0 vdd 0 olas_cml2cmos\n"
            f"Ck0 k0 0 {C_TSPC_IN:g}\n")
    if hold_filter:
        pump = ("Xcp 0 vdd 0 vdd vctrl c1 vmid vdd 0 vdd vdd 0 0 iref vdd 0 olas_cp\n"
                "Xlpf vctrl c1 0 olas_lpf\n")
    else:
        pump = f"Xl3 iref iref 0 0 {DIODE}\n"
    return f"""* {title}
{corner.includes()}.include {level("vco")}
.include {level("divider")}
Vdd vdd 0 {{vdd}}
Ven_vco en_vco 0 {en_vco}
Vvint_c vint_c 0 {vint_c}
Xb en_bias ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Xl2 ibuf ibuf 0 0 {DIODE}
{pump}Xv outp outn vctrl b3 b2 b1 b0 en_vco vdd 0 ivco vint olas_vco
{load}Cbp outp 0 {C_BUF_IN:g}
Cbn outn 0 {C_BUF_IN:g}
.option method=trap
"""


# SETTLED STATE
# A kicked run from a DC point reads the VCO with its amplitude loop wide
# open: 2.5 to 5 ns after the kick the swing is near 2 V against about 1 V
# settled, which pulls the high codes down by up to 90 MHz and Kvco down by
# a third. Every short run therefore starts from the loops' state of one
# settled run (the tail source's gate, L3's tap regulator and the tail
# node on Ct, which take 20 to 65 ns) and gets a kick near its settled swing.
# Even from that state the kick leaves about 15 % too much swing, and the
# first 2.5 ns read 9.4 MHz above the frequency the VCO settles to within
# 30 ns (tt, code 5, 0.797 V, note model-vco-point-settling), so the VCO
# points read from 20 ns on. The code table keeps the short read.
STATE = (("vt", "xv.vt"), ("gb", "xv.gbias"), ("gg", "xv.gg"), ("tr", "xv.tr"))
T_STATE = 80e-9               # settling run; its last 20 ns must agree within F_RESOLUTION
STEP_STATE = 12.5e-12
KICK = 5.3e-3                 # differential kick at 4 GHz: 0.53 pC over 100 ps
KICK_SLOPE = 4.3              # the swing a kick leaves rises as f^4.3 (vco bench's fit)
F_GUESS = 4e9                 # kick of the settling run, before any frequency is read


def _state_netlist():
    """Parameters, .ic and the differential kick that every run from the
    settled state shares."""
    return (".param kb = 0 " + " ".join(f"{n}ic = 0" for n, _ in STATE) + "\n"
            + ".ic " + " ".join(f"v({node}) = {{{n}ic}}" for n, node in STATE) + "\n"
            + "Ikp outp 0 pulse(0 {kb} 0.1n 10p 10p 100p 1)\n"
            + "Ikn 0 outn pulse(0 {kb} 0.1n 10p 10p 100p 1)\n"
            + ".save " + " ".join(f"v({node})" for _, node in STATE) + "\n")


def _kick(frequency_var):
    """Control lines that size the next kick for the frequency held in a
    control variable."""
    return (f"let kick = {KICK:g} * ({F_GUESS:g} / ${frequency_var}) ^ {KICK_SLOPE:g}\n"
            "alterparam kb = $&kick\n")


def _state_from_op():
    """Control lines that make the DC point's state the .ic of the next
    run, so that the .ic changes nothing."""
    return "".join(f"let x = v({node})\nalterparam {n}ic = $&x\n" for n, node in STATE)


def _state_at(t):
    """Control lines that make the state at time t of the last run the
    .ic of the next and echo it."""
    return ("".join(f"meas tran {n}x find v({node}) at={t:g}\nalterparam {n}ic = $&{n}x\n" for n, node in STATE)
            + " ".join(["echo", "state"] + [f"$&{n}x" for n, _ in STATE]) + "\n")


def _settle(params="", alters=""):
    """Control lines of the settling run: the loops' state at the DC point
    as its own .ic, then a kick and T_STATE at STEP_STATE; afterwards the
    state at its end is in the ic parameters and its frequency in the
    variable fstate.  `params` (alterparam) and `alters` (alter) set the
    code and vctrl; alter must follow reset, which drops it.  The waveform
    goes to state.txt."""
    lines = [params, "reset", alters, "op", _state_from_op().rstrip(), "destroy all",
             f"set fstate = {F_GUESS:g}", _kick("fstate").rstrip(), "reset", alters,
             f"tran {STEP_STATE:g} {T_STATE:g} 0 {STEP_STATE:g}",
             "wrdata state.txt v(outp)-v(outn)",
             "let vd = v(outp) - v(outn)",
             f"meas tran tcycles trig vd val=0 td={T_STATE - 3e-9:g} rise=1 targ vd val=0 "
             f"td={T_STATE - 3e-9:g} rise=9",
             "let fx = 8 / tcycles", "set fstate = $&fx",
             _state_at(T_STATE - 0.05e-9).rstrip(), "destroy all"]
    return "\n".join(line for line in lines if line) + "\n"


def read_state(log):
    """The loops' state that a settling run echoed into its log, as
    {name: volts}; a missing or garbled line fails."""
    lines = [ln.split() for ln in log.splitlines() if ln.startswith("state ")]
    if len(lines) != 1 or len(lines[0]) != len(STATE) + 1:
        raise SimError("the settling run printed no single state line of four values")
    try:
        values = [float(w) for w in lines[0][1:]]
    except ValueError:
        raise SimError(f"unparsed state line: {' '.join(lines[0])}")
    if not np.all(np.isfinite(values)):
        raise SimError(f"state not finite: {values}")
    return {n: v for (n, _), v in zip(STATE, values)}


def table_state(folder):
    """The loops' state of the code table's settling run in folder."""
    try:
        with open(os.path.join(folder, "codes.log")) as f:
            return read_state(f.read())
    except OSError as err:
        raise SimError(f"no code table log in {folder}: {err}")


def _take_state(state, f_hz):
    """Control lines that start the next runs from a state read before,
    with the kick for f_hz."""
    lines = [f"alterparam {n}ic = {state[n]:.6g}" for n, _ in STATE]
    return "\n".join(lines) + f"\nset fstate = {f_hz:.6g}\n"


def check_state(folder):
    """The settling run's frequency, which must have settled over its last
    two F_BIN."""
    t, vd = read_columns(os.path.join(folder, "state.txt"), 2)
    return settled_frequency(crossings(t, vd), T_STATE - 2 * F_BIN, T_STATE)


# CODE TABLE

STATE_CODE = 8                # the table's settling run, the band search's first trial


def _read_frequency(var):
    """Control lines that put the frequency over T_READ in a variable."""
    t0 = T_READ[0]
    return (f"let vd = v(outp) - v(outn)\n"
            f"meas tran tcycles trig vd val=0 td={t0:g} rise=1 targ vd val=0 td={t0:g} rise=7\n"
            f"let fx = 6 / tcycles\nset {var} = $&fx\n")


def code_table(corner, folder, codes=None, state=None, f_known=None, name="codes"):
    """f at vmid of bank codes from the settled state of STATE_CODE, a kick
    sized by the nearest code's frequency, read over T_READ at STEP.
    Without a state (read_state) the deck first runs the settling run and
    the codes run outwards from STATE_CODE; with one, f_known (code: Hz)
    sizes the kicks.  codes defaults to all 16.  Returns (vctrl points in
    V, array [16, 1] of f in Hz, NaN for a code not run)."""
    vmid = corner.vdd / 2
    wanted = set(range(16)) if codes is None else {int(c) for c in codes}
    known = dict(f_known or {})

    def bits(code):
        return "\n".join(f"alter vb{k} dc = {((code >> k) & 1) * corner.vdd:g}" for k in range(4))

    if state is None:
        body = [_settle(alters=bits(STATE_CODE) + f"\nalter vvc dc = {vmid:.5f}")]
    else:
        if not known:
            raise SimError("code table from a state: no known frequency to size the kicks")
        body = [_take_state(state, known[min(known, key=lambda c: abs(c - STATE_CODE))])]
    order = sorted(wanted, key=lambda c: (abs(c - STATE_CODE), c > STATE_CODE))
    ran = []
    for code in order:
        previous = [c for c in ran if abs(c - code) == 1]
        if code == STATE_CODE and state is None:
            near = "fstate"
        elif previous:
            near = f"f{previous[0]}"
        else:
            body.append(f"set fk = {known[min(known, key=lambda c: abs(c - code))]:.6g}")
            near = "fk"
        body += [_kick(near), "reset", bits(code), f"alter vvc dc = {vmid:.5f}",
                 f"tran {STEP:g} {T_READ[1]:g} 0 {STEP:g}",
                 f"wrdata code{code:02d}.txt v(outp)-v(outn)",
                 _read_frequency(f"f{code}"), "destroy all"]
        ran.append(code)
    deck = (_vco_top(corner, "model bench: code table")
            + _bits("b", 0, corner.vdd) + "\nVen_bias en_bias 0 {vdd}\n"
            + f"vvc vctrl 0 {vmid:.5f}\n" + _state_netlist()
            + ".save v(outp) v(outn)\n.control\nset wr_singlescale\n"
            + "\n".join(body) + "\n.endc\n.end\n")
    run(folder, f"{name}.sp", deck)
    if state is None:
        check_state(folder)
    f = np.full((16, 1), np.nan)
    for code in wanted:
        t, vd = read_columns(os.path.join(folder, f"code{code:02d}.txt"), 2)
        f[code, 0] = frequency(t, vd, *T_READ)
    return np.array([vmid]), f


def search_table(corner, folder, frefs, params):
    """The code table at vmid, run in waves: the settling run and
    STATE_CODE, then each time the codes that the search at frefs can
    still ask for (floor and ceiling counts), then the neighbours that the
    landing bounds need (olas_model.codes_to_measure).  Returns (f at vmid
    by code in Hz, NaN for a code not run; the settled state; the waves
    run)."""
    _, f = code_table(corner, folder, codes=[STATE_CODE])
    f_mid = f[:, 0]
    state = table_state(folder)
    waves = 1
    while True:
        known = {c: float(f_mid[c]) for c in range(16) if np.isfinite(f_mid[c])}
        more = olas_model.codes_to_measure(known, frefs, params)
        if not more:
            return f_mid, state, waves
        waves += 1
        if waves > 8:
            raise SimError(f"code table: still missing codes {more} after 8 waves")
        _, f = code_table(corner, folder, codes=more, state=state, f_known=known, name=f"codes{waves}")
        for c in more:
            f_mid[c] = f[c, 0]


# VCO POINTS: f, amplitude, Kvco and C(vctrl)

def vco_points(corner, folder, code, vctrls, dv=DV_POINT, state=None, f_hz=None, step=STEP):
    """For one code, at each vctrl: two kicked runs from the settled state
    (settling run at the code and the middle of vctrls), one from vctrl - dv
    stepped up by 2 dv, the other from vctrl + dv stepped down.  f and the
    amplitude come from T_POINT_READ before the steps in both runs, once
    the kick has died out (settled_read); the charge that vctrl delivers at
    the steps gives C(vctrl), and the two runs' settling after the kick
    cancels in their difference.  A state read before (read_state) with
    the code's frequency f_hz stands in for the settling run.  `step` is
    the runs' fixed time step.
    Returns a list of dicts {vctrl, f_hz, amp_v, c_vctrl_f, kvco_hz_per_v,
    c_vctrl_fast_f}."""
    t_end = T_STEP + 0.5e-9 + T_CHARGE
    v_state = 0.5 * (min(vctrls) + max(vctrls))
    if state is None:
        body = [_settle(params=f"alterparam v0 = {v_state:.5f}\nalterparam v1 = {v_state:.5f}")]
    elif f_hz is None:
        raise SimError("vco_points: a state without the code's frequency for its kick")
    else:
        body = [_take_state(state, f_hz)]
    body.append(_kick("fstate"))
    for j, vc in enumerate(vctrls):
        for name, v0, v1 in (("a", vc - dv, vc + dv), ("b", vc + dv, vc - dv)):
            body += [f"alterparam v0 = {v0:.5f}", f"alterparam v1 = {v1:.5f}", "reset",
                     f"tran {step:g} {t_end:g} 0 {step:g}",
                     f"wrdata point{j}{name}.txt v(outp)-v(outn) i(vvc)", "destroy all"]
    deck = (_vco_top(corner, f"model bench: VCO points, code {code}")
            + _bits("b", code, corner.vdd) + "\nVen_bias en_bias 0 {vdd}\n"
            + ".param v0 = 0.9 v1 = 0.9\n"
            + f"vvc vctrl 0 pwl(0 {{v0}} {T_STEP:g} {{v0}} {T_STEP + 0.5e-9:g} {{v1}})\n"
            + _state_netlist()
            + ".save v(outp) v(outn) i(vvc)\n.control\nset wr_singlescale\n"
            + "\n".join(body) + "\n.endc\n.end\n")
    run(folder, f"points{code:02d}.sp", deck)
    if state is None:
        check_state(folder)
    out = []
    for j, vc in enumerate(vctrls):
        runs = {}
        for name, sign in (("a", 1), ("b", -1)):
            t, vd, i = read_columns(os.path.join(folder, f"point{j}{name}.txt"), 3)
            slow, _ = step_capacitance(t, vd, i, T_SETTLE, T_STEP, t_end, sign * 2 * dv)
            fast, _ = step_capacitance(t, vd, i, T_SETTLE, T_STEP, T_STEP + 2.5e-9, sign * 2 * dv)
            runs[name] = (settled_read(t, vd, *T_POINT_READ), peak(t, vd, *T_POINT_READ), slow, fast)
        (fa, amp_a, slow_a, fast_a), (fb, amp_b, slow_b, fast_b) = runs["a"], runs["b"]
        kvco = (fb - fa) / (2 * dv)
        if not kvco > 0:
            raise SimError(f"code {code} at {vc:.3f} V: the frequency does not rise with vctrl")
        out.append(dict(vctrl=vc, f_hz=0.5 * (fa + fb), amp_v=0.5 * (amp_a + amp_b),
                        kvco_hz_per_v=kvco, c_vctrl_f=0.5 * (slow_a + slow_b),
                        c_vctrl_fast_f=0.5 * (fast_a + fast_b)))
    return out


# DIVIDER DELAY

DIV_SAVE = " ".join(f"v({n})" for n in DIV_STAGES + DIV_CML)


def divider_walk(t, tank, cml, stages, fb, vdd):
    """Tank-to-fb delay of the last complete fb period, walked back through
    the edge that caused each stage's edge (latest one before it), and the
    tank cycles between the last two fb rising edges."""
    half = vdd / 2
    fb_up = crossings(t, fb, half)
    if len(fb_up) < 2:
        raise SimError("fewer than two fb edges in the divider run")
    edge = fb_up[-1]
    for v in stages:
        before = crossings(t, v, half)
        before = before[before < edge]
        if not len(before):
            raise SimError("a divider stage has no edge before the one it caused")
        edge = before[-1]
    before = crossings(t, cml, 0.0)
    before = before[before < edge]
    if not len(before):
        raise SimError("the CML stage has no edge before the converter's")
    edge = before[-1]
    tank_down = crossings(t, tank, 0.0, rising=False)
    tank_down = tank_down[tank_down < edge]
    if not len(tank_down):
        raise SimError("no tank edge before the CML stage's")
    delay = fb_up[-1] - tank_down[-1]
    tank_up = crossings(t, tank, 0.0)
    ratio = cycles_between(tank_up, fb_up[-2], fb_up[-1])
    return delay, ratio


def divider_delay(corner, folder, f_hz=4e9, amp_v=0.9, t_run=19e-9):
    """Tank-level input to fb edge: the divider with the real bias, driven
    by the tank's swing (amp_v differential peak at f_hz, common mode at
    vdd like L1's tap) through R_TANK a side, fb on the PFD's input, a
    logic flop and its route.  Returns {delay_s, ratio}."""
    deck = f"""* model bench: divider delay at {f_hz / 1e6:.0f} MHz
{corner.includes()}.include {level("divider")}
Vdd vdd 0 {{vdd}}
Vvint_c vint_c 0 {{vdd}}
Xb vdd ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Xl1 ivco ivco 0 0 {DIODE}
Xl2 ibuf ibuf 0 0 {DIODE}
Xl3 iref iref 0 0 {DIODE}
Vsp sp 0 sin({{vdd}} {amp_v / 2:.4f} {f_hz:.6g} 0 0 0)
Vsn sn 0 sin({{vdd}} {-amp_v / 2:.4f} {f_hz:.6g} 0 0 0)
Rsp sp outp {R_TANK:g}
Rsn sn outn {R_TANK:g}
Xdiv outp outn fb vdd icml vdd 0 olas_divider
Xpfd 0 fb upl upbl dnl dnbl 0 vdd 0 olas_pfd
Xlf fb vdd 0 0 0 vdd vdd qlf sky130_fd_sc_hd__dfrtp_1
Cfb fb 0 {C_FB_ROUTE:g}
.option method=trap
.save v(outp) v(outn) v(fb) {DIV_SAVE}
.control
set wr_singlescale
tran {STEP:g} {t_run:g} 0 {STEP:g}
wrdata divider.txt v(outp)-v(outn) v(fb) {DIV_SAVE}
.endc
.end
"""
    run(folder, "divider.sp", deck)
    cols = read_columns(os.path.join(folder, "divider.txt"), 9)
    t, tank, fb = cols[0], cols[1], cols[2]
    k3, k2, k1, k0, c2p, c2n = cols[3:9]
    delay, ratio = divider_walk(t, tank, np.asarray(c2p) - np.asarray(c2n), (k3, k2, k1, k0), fb,
                                corner.vdd)
    return dict(delay_s=delay, ratio=ratio)


# PUMP AND FILTER

def last_cycle_charge(t, i, t0):
    """Charge of i from t0 to the run's end."""
    q = charge(t, i)
    return float(q[-1] - np.interp(t0, np.asarray(t, float), q))


def phase_gain(q_early, q_late, dt):
    """The pump's charge per unit time offset, in A: the charge a cycle
    with fb dt late less that with fb dt early, over 2 dt. fb late leaves
    up on longer, so the charge must rise."""
    gain = (q_late - q_early) / (2 * dt)
    if not np.isfinite(gain) or not gain > 0:
        raise SimError(f"pump: the charge a cycle does not rise with fb's delay "
                       f"({q_early * 1e15:.1f} fC early, {q_late * 1e15:.1f} fC late)")
    return float(gain)


def pump(corner, folder, vctrl, c_vctrl, code=6, f_ac=1e6, more_vctrls=()):
    """The transistor pump with the real bias's iref, its output and c1 held
    at vctrl: up and dn currents, leakage with both off, the output current
    noise with both on (.noise on a current sense), the PFD's reset pulse
    t_on and the net charge a cycle with ref and fb aligned (the PFD driving
    the pump), the charge per unit phase from two more runs with fb
    PHASE_SLOPE late and early and the pump on the filter, C1 held at
    vctrl and the VCO's load c_vctrl (F) on vctrl (the gain that the loop
    sees: with short pulses it follows vctrl's ripple, so it is neither the
    DC current nor the held output's), and the filter's R, C1, C2 from an
    AC run at f_ac.
    Returns {icp_up_a, icp_dn_a, r_ohm, c1_f, c2_f, leak_a, t_on_s, q_net_c,
    icp_phase_a, noise_f_hz, noise_a2_hz}; with more_vctrls, also `points`, the currents,
    leakage and noise at vctrl and at each of those."""
    vdd = corner.vdd
    tref = 1 / 125e6
    icp = "\n".join(f"Vicp{k} icp{k} 0 {((code >> k) & 1) * vdd:g}" for k in range(4))
    edge = 30e-12
    shape = f"{edge:g} {edge:g} {tref / 2 - edge:g} {tref:g})"
    src = f"pulse(0 {{vdd}} 2n {shape}"
    src_fb = f"pulse(0 {{vdd}} {{2e-9 + dfb}} {shape}"
    pfd_deck = f"""* model bench: PFD reset pulse into the pump
{corner.includes()}Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vhold hold 0 0
Vvint_c vint_c 0 {{vdd}}
{icp}
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Xl1 ivco ivco 0 0 {DIODE}
Xl2 icml icml 0 0 {DIODE}
Xl3 ibuf ibuf 0 0 {DIODE}
Vrefs refs 0 {src}
.param dfb = 0
Vfbs fbs 0 {src_fb}
Xir1 refs 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1
Xir2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xif1 fbs 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_1
Xif2 fbb 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1
Xpfd ref fb up upb dn dnb en vdd 0 olas_pfd
Xcp up upb dn dnb out c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd 0 olas_cp
Vout out 0 {vctrl:.5f}
Vc1 c1 0 {vctrl:.5f}
.option method=trap
.end
"""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "pump_pfd.cir"), "w") as f:
        f.write(pfd_deck)
    with open(os.path.join(folder, "pump_phase.cir"), "w") as f:
        f.write(pfd_deck.replace(f"Vout out 0 {vctrl:.5f}\n",
                                 f"Vout out vf 0\nXlf vf c1 0 olas_lpf\nCvco vf 0 {c_vctrl:.4g}\n"
                                 f".ic v(vf)={vctrl:.5f}\n"))
    levels = [vctrl] + [float(v) for v in more_vctrls]
    pfd = ["source pump_pfd.cir", f"tran {STEP_PFD:g} {(T_ON_CYCLES - 1) * tref + 4.5e-9:.4g} 0 {STEP_PFD:g}",
           "wrdata pump_pfd.txt v(up) v(dn) i(vout)", "destroy all", "source pump_phase.cir"]
    for name, dfb in (("pump_late", PHASE_SLOPE), ("pump_early", -PHASE_SLOPE)):
        pfd += [f"alterparam dfb = {dfb:g}", "reset",
                f"tran {STEP_PFD:g} {(PHASE_CYCLES - 1) * tref + 4.5e-9:.4g} 0 {STEP_PFD:g}",
                f"wrdata {name}.txt v(up) v(dn) i(vout)", "destroy all"]
    dc = []
    for j, v in enumerate(levels):
        dc += [f"alter vout dc = {v:.5f}", f"alter vc1 dc = {v:.5f}",
               f"alter vup dc = {vdd:g}", "alter vupb dc = 0", "op",
               "let x = i(vout)", f'echo "icp_up_{j} = $&x"',
               "alter vup dc = 0", f"alter vupb dc = {vdd:g}",
               f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0", "op",
               "let x = -i(vout)", f'echo "icp_dn_{j} = $&x"',
               "alter vdn dc = 0", f"alter vdnb dc = {vdd:g}", "op",
               "let x = i(vout) + i(vc1)", f'echo "leak_{j} = $&x"',
               f"alter vup dc = {vdd:g}", "alter vupb dc = 0",
               f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
               f"noise v(sense) vout dec 10 {F_NOISE[0]:g} {F_NOISE[1]:g}",
               "setplot previous", f"wrdata pump_noise{j}.txt onoise_spectrum",
               "alter vup dc = 0", f"alter vupb dc = {vdd:g}",
               "alter vdn dc = 0", f"alter vdnb dc = {vdd:g}"]
    deck = f"""* model bench: pump and filter
{corner.includes()}Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vhold hold 0 0
Vvint_c vint_c 0 {{vdd}}
{icp}
* pump with its switch rails as levels
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Xl1 ivco ivco 0 0 {DIODE}
Xl2 icml icml 0 0 {DIODE}
Xl3 ibuf ibuf 0 0 {DIODE}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Xcp up upb dn dnb out c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd 0 olas_cp
Vout out 0 dc {vctrl:.5f} ac 0
Vc1 c1 0 {vctrl:.5f}
Hsense sense 0 Vout 1
* filter: R from vr to its c1, C2 at vr, C1 at c1c
Xfr vr c1r 0 olas_lpf
Vr vr 0 dc {vctrl:.5f} ac 1
Vc1r c1r 0 {vctrl:.5f}
Xfc vc c1c 0 olas_lpf
Vvc vc 0 {vctrl:.5f}
Vc1c c1c 0 dc {vctrl:.5f} ac 1
.option method=trap
.control
set wr_singlescale
{chr(10).join(dc)}
ac lin 1 {f_ac:g} {f_ac:g}
let r_ohm = 1/real(i(vc1r))
let c2_f = imag(-i(vr))/(2*pi*{f_ac:g})
let c1_f = imag(-i(vc1c))/(2*pi*{f_ac:g})
echo "r_ohm = $&r_ohm"
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
{chr(10).join(pfd)}
.endc
.end
"""
    figures, _ = run(folder, "pump.sp", deck)
    names = ["r_ohm", "c1_f", "c2_f"] + [f"{k}_{j}" for j in range(len(levels))
                                         for k in ("icp_up", "icp_dn", "leak")]
    missing = [k for k in names if k not in figures]
    if missing:
        raise SimError(f"the pump deck printed no {', '.join(missing)}")
    points = []
    for j, v in enumerate(levels):
        up, dn = figures[f"icp_up_{j}"], figures[f"icp_dn_{j}"]
        if not (up > 0 and dn > 0):
            raise SimError(f"pump at {v:.3f} V: up {up:.3g} A, dn {dn:.3g} A")
        nf, noise = read_columns(os.path.join(folder, f"pump_noise{j}.txt"), 2)
        points.append(dict(vctrl=v, icp_up_a=up, icp_dn_a=dn, leak_a=figures[f"leak_{j}"],
                           noise_f_hz=np.asarray(nf), noise_a2_hz=np.asarray(noise) ** 2))
    if not figures["r_ohm"] > 0 or not figures["c1_f"] > 0 or not figures["c2_f"] > 0:
        raise SimError(f"filter: R {figures['r_ohm']:.3g}, C1 {figures['c1_f']:.3g}, C2 {figures['c2_f']:.3g}")
    t, up, dn, i_out = read_columns(os.path.join(folder, "pump_pfd.txt"), 4)
    t = np.asarray(t)
    t0 = 2e-9 + (T_ON_CYCLES - 1) * tref - tref / 4
    last = t >= t0
    wu = pulse_widths(t[last], np.asarray(up)[last], vdd / 2)
    wd = pulse_widths(t[last], np.asarray(dn)[last], vdd / 2)
    if len(wu) != 1 or len(wd) != 1:
        raise SimError(f"PFD deck: {len(wu)} up and {len(wd)} dn pulses in the last cycle, expected one each")
    q_net = last_cycle_charge(t, i_out, t0)
    q_side = {}
    for name in ("pump_late", "pump_early"):
        ts, _, _, i_side = read_columns(os.path.join(folder, f"{name}.txt"), 4)
        q_side[name] = last_cycle_charge(ts, i_side, 2e-9 + (PHASE_CYCLES - 1) * tref - tref / 4)
    icp_phase = phase_gain(q_side["pump_early"], q_side["pump_late"], PHASE_SLOPE)
    out = dict(points[0])
    out.update(r_ohm=figures["r_ohm"], c1_f=figures["c1_f"], c2_f=figures["c2_f"],
               t_on_s=0.5 * (wu[0] + wd[0]), q_net_c=q_net, icp_phase_a=icp_phase)
    if more_vctrls:
        out["points"] = points
    return out


# START-UP

T_BIAS = 1e-9                 # en_bias rises here in every run from reset
T_QUIET = 400e-9              # bias and hold run, VCO off
STEP_QUIET = 0.5e-9
T_READY_MAX = 1e-6            # a run from reset that sees no ready by then fails
T_RAIL = 12e-6                # rail run after en_vco
STEP_RAIL = 20e-9             # its longest step
RAIL_NODE = "xv.vgf"          # L1's tap follows this filter node
RAIL_STEP = 0.05              # V: the reference's twin starts with the node this low
RAIL_FIT_FROM = 1e-6          # the rail's tail fitted from this long after en_vco
RAIL_FLOOR = 0.5e-3           # V: errors under this are left out of the fit
T_TAIL = 100e-9               # VCO run: this long after the first window opens
T_FIT = 40e-9                 # its last stretch, fitted for the rest of the window
T_REFERENCE = 70e-9           # settled VCO for the count's reference
T_REFERENCE_FROM = 30e-9      # its frequency from here on
F_BIN = 10e-9                 # frequency bins of the start-up run
F_RESOLUTION = 1e6            # bins closer than this count as equal
FIXED_STEPS = "trtol=1000"    # start-up runs: no truncation control, steps of STEP_START

# The settled run starts from the code table's state (the same code and deck
# at vmid) with the tank kicked near its swing, so only the varactor bias
# and the hold's few mV of vctrl settle. Its 10 ns bins lie within 0.6 MHz
# of their fit from 30 ns at tt 27 C, tt 125 C, ss -40 C, ss 125 C and
# ff -40 C, and up to 2.1 MHz off at 20 to 30 ns (tt 125 C). It reads about 1 MHz above a start from rest read
# over 80 to 120 ns, because the varactor taps keep the history of each
# start. An error of F_RESOLUTION over the first window is 0.016 count.
# Both runs take fixed steps: with truncation control the step followed the
# waveform (10 to 20 ps), and the trap's phase error with it, which the
# count error only cancels at equal steps.
HOLD_BAND = 5e-3              # vctrl and c1 within 5 mV of their final values
START_CODE = 8                # the search's first trial code


def frequency_bins(tc, t0, t1, width=F_BIN):
    """Frequency in consecutive bins of `width` from rising crossings:
    (bin centres, frequencies); bins with fewer than 4 crossings are
    left out."""
    tc = np.asarray(tc, float)
    centres, freqs = [], []
    for a in np.arange(t0, t1 - width / 2, width):
        c = tc[(tc >= a) & (tc < a + width)]
        if len(c) >= 4:
            centres.append(a + width / 2)
            freqs.append((len(c) - 1) / (c[-1] - c[0]))
    return np.array(centres), np.array(freqs)


def envelope(t, v, width=2e-9):
    """Largest |v| in consecutive bins of `width`: (bin ends, peaks)."""
    t, v = np.asarray(t, float), np.abs(np.asarray(v, float))
    edges = np.arange(t[0], t[-1], width)
    idx = np.searchsorted(t, edges)
    peaks = np.array([v[a:b].max() if b > a else 0.0 for a, b in zip(idx[:-1], idx[1:])])
    return edges[1:], peaks


def settled_frequency(tc, t0, t1, resolution=F_RESOLUTION):
    """Frequency of a VCO that must have settled by t0, from a straight-line
    fit of its rising crossings between t0 and t1; a bin of F_BIN that is
    off it by more than resolution fails."""
    tc = np.asarray(tc, float)
    span = tc[(tc >= t0) & (tc <= t1)]
    if len(span) < 8 or not np.all(np.isfinite(span)):
        raise SimError(f"the settled run has {len(span)} usable crossings between "
                       f"{t0 * 1e9:.0f} and {t1 * 1e9:.0f} ns")
    f = 1.0 / np.polyfit(np.arange(len(span)), span, 1)[0]
    _, bins = frequency_bins(span, t0, t1)
    if len(bins) < 2:
        raise SimError("the settled run is too short for its frequency bins")
    off = bins - f
    if np.any(np.abs(off) > resolution):
        raise SimError(f"the settled run has not settled: its bins are {np.round(off / 1e6, 2).tolist()} MHz "
                       f"off {f / 1e6:.2f} MHz between {t0 * 1e9:.0f} and {t1 * 1e9:.0f} ns")
    return float(f)


def tail_fit(centres, df, t_end, resolution=F_RESOLUTION):
    """The start-up's frequency error df at the end of its run, as
    (a, tau) for df = a exp(-(t - t_end)/tau).  Bins that all lie within
    resolution of their mean are a settled error (their mean, tau
    infinite).  Otherwise the bins more than resolution from zero must
    share one sign and fall; a tail that swings or grows fails."""
    centres, df = np.asarray(centres, float), np.asarray(df, float)
    if len(df) < 3 or len(centres) != len(df):
        raise SimError("the start-up tail has too few bins, or centres and errors of unequal length")
    if not np.all(np.isfinite(df)) or not np.all(np.isfinite(centres)):
        raise SimError("the start-up tail holds a value that is not a number")
    listed = f"{np.round(df / 1e6, 2).tolist()} MHz"
    if np.all(np.abs(df - df.mean()) <= resolution):
        return float(df.mean()), np.inf
    big = np.abs(df) > resolution
    if not (np.all(df[big] > 0) or np.all(df[big] < 0)) or big.sum() < 2:
        raise SimError(f"the start-up frequency error swings in its tail: {listed}")
    slope, icpt = np.polyfit(centres[big] - t_end, np.log(np.abs(df[big])), 1)
    if slope >= 0:
        raise SimError(f"the start-up frequency error grows in its tail: {listed}")
    return float(np.sign(df[big][-1]) * np.exp(icpt)), -1.0 / slope


def window_cycles(tc, t_open, t_close, f_ref, tail):
    """VCO cycles from t_open to t_close: counted on the crossings up to
    the last one, and past it from the reference frequency plus the fitted
    tail of the error."""
    tc = np.asarray(tc, float)
    t_last = tc[-1]
    if t_close <= t_last:
        return cycles_between(tc, t_open, t_close)
    a, tau = tail
    counted = cycles_between(tc, t_open, t_last)
    span = t_close - t_last
    extra = a * span if np.isinf(tau) else a * tau * (1 - np.exp(-span / tau))
    return counted + f_ref * span + extra


def _sequenced(vdd, params, fref, t_end, step, tmax):
    """Control lines of a run from reset: en_bias at T_BIAS; at the pause on
    ready, en_vco goes up TO_VCO reference cycles later and vint_c at the
    sequencer's class switch after it; the run ends t_end after en_vco.
    The deck holds sources Vtvco and Vtvc (ns) that time the enables
    (_enables)."""
    class_c = olas_model.startup_schedule(params)["class_c"]
    tref = 1 / fref
    return (f"stop when v(ready) > {vdd / 2:.4f}\n"
            f"tran {step:g} {T_READY_MAX + t_end:.6g} 0 {tmax:g}\n"
            "delete all\n"
            f"let tvco = time[length(time)-1] + {olas_model.sequencer_to_vco() * tref:.6e}\n"
            "let tv = tvco*1e9\n"
            f"let tc = tv + {class_c * tref * 1e9:.6g}\n"
            "alter vtvco dc = $&tv\nalter vtvc dc = $&tc\n"
            'echo "en_vco_s = $&tvco"\n'
            f"let tend = tvco + {t_end:.6e}\n"
            "stop when time > $&tend\nresume\n")


def _enables(vdd):
    """en_vco and vint_c as ramps at V(tvco) and V(tvc), in ns."""
    ramp = "min(1, max(0, (time*1e9 - V({}))/0.1))"
    return (f"Vtvco tvco 0 1e6\nVtvc tvc 0 1e6\n"
            f"Ben_vco en_vco 0 V = {vdd:.4f}*{ramp.format('tvco')}\n"
            f"Bvint_c vint_c 0 V = {vdd:.4f}*{ramp.format('tvc')}\n")


def quiet_circuit(corner, title, code=START_CODE, en="0", enables=""):
    """Bias, pump in hold, filter and the VCO level from reset: en_bias at
    T_BIAS, the VCO's enable on node `en` (with `enables`, the lines that
    drive it and vint_c; otherwise vint_c is low)."""
    vdd = corner.vdd
    return f"""* {title}
{corner.includes()}.include {level("vco")}
Vdd vdd 0 {{vdd}}
Ven_bias en_bias 0 pwl(0 0 {T_BIAS:g} 0 {T_BIAS + 0.1e-9:g} {{vdd}})
{enables or "Vvint_c vint_c 0 0" + chr(10)}{_bits("b", code, vdd)}
Xb en_bias ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Xl1 icml icml 0 0 {DIODE}
Xl2 ibuf ibuf 0 0 {DIODE}
Xcp 0 vdd 0 vdd vctrl c1 vmid vdd 0 vdd vdd 0 0 iref vdd 0 olas_cp
Xlpf vctrl c1 0 olas_lpf
Xv outp outn vctrl b3 b2 b1 b0 {en} vdd 0 ivco vint olas_vco
"""


RESET_KEEP = ("xb.", "xv.")
RESET_SHARED = ("ivco", "icml", "ibuf", "iref", "vmid", "vint", "ready")


def reset_nodesets(wrnodev, rename=None):
    """.nodeset lines for the bias's and the VCO's nodes, and the nets
    between them, from the operating point that the quiet circuit wrote
    (ngspice's wrnodev); rename maps a name's prefix to another deck's,
    longest prefix first."""
    names = {m.lower() for m in re.findall(r"v\(([^()\s]+)\)", wrnodev)}
    skip = {n for n in names if not (n.startswith(RESET_KEEP) or n in RESET_SHARED)}
    lines = nodesets(wrnodev, skip=skip)
    if not rename:
        return lines

    def swap(m):
        node = m.group(1)
        for old in sorted(rename, key=len, reverse=True):
            if node == old or (old.endswith(".") and node.startswith(old)):
                return "v(" + rename[old] + node[len(old):] + ")"
        return m.group(0)
    return re.sub(r"v\(([^()\s]+)\)", swap, lines)


def startup(corner, folder, state, f_state, params=None, fref=125e6, code=START_CODE):
    """Start-up from reset on the bias, the VCO, the pump in hold and the
    filter, with en_vco and vint_c as the sequencer times them after ready.

    Run 1 (quiet): en_bias rises at T_BIAS with hold asserted and the VCO
    off: ready and the precharge of vctrl and c1.  Run R (rail): bias and
    VCO from reset, en_vco TO_VCO cycles after ready, for T_RAIL in steps
    that the tank cannot oscillate in (gear), which is all L1's tap needs:
    its filter node from reset.  Run 2: the same start at vctrl held where
    run 1 leaves it, at the search's first code, class B then class C and
    the first count window as the logic times them
    (olas_model.startup_schedule).  The tank must run from en on: its swing
    shifts the varactors' bias, which then settles through the ladder over
    hundreds of ns.  Run 3: the VCO in class C at the hold's vctrl from the
    loops' state of the code table (state, with the code's frequency
    f_state for the kick), the count's reference; its frequency is read
    from T_REFERENCE_FROM on.  Run 3 again with the rail's filter node
    RAIL_STEP under its settled value gives the VCO's slope on it.  Runs 2
    and 3 take fixed steps of 12.5 a cycle, so the trap's phase error
    cancels in the count error, which came within 20 % of a run at 20 steps
    a cycle under truncation control (tt 27 C, ff 27 C).
    Returns the figures of startup_figures."""
    p = olas_model.rtl_params() if params is None else params
    t_class, t_open, t_close, t_run = startup_times(p, fref, T_TAIL)
    os.makedirs(folder, exist_ok=True)
    vdd = corner.vdd

    # run R: run 1's circuit, the VCO enabled as the sequencer does
    rail = (quiet_circuit(corner, "model bench: start-up, the VCO's rail from reset", code, "en_vco",
                          _enables(vdd))
            + f".option method=gear\n.save v(ready) v({RAIL_NODE})\n.end\n")
    # runs 2 and 3: vctrl held where run 1 leaves it
    common = (_bits("b", code, vdd) + "\n.param vhold = 0.9\nvvc vctrl 0 {vhold}\n"
              + f".option {FIXED_STEPS}\n")
    kick = "Ikick outp 0 " + NOISE_KICK.format(t="{tkick}") + "\n"
    vco = "".join(line + "\n" for line in _vco_top(corner, "model bench: start-up from reset, VCO").splitlines()
                  if not line.startswith(("Ven_vco ", "Vvint_c ")))
    vco += (common + _enables(vdd) + kick.format(tkick="1.5n")
            + f"Ven_bias en_bias 0 pwl(0 0 {T_BIAS:g} 0 {T_BIAS + 0.1e-9:g} {{vdd}})\n"
            + f".save v(outp) v(outn) v(ready) v({RAIL_NODE})\n.end\n")
    reference = (_vco_top(corner, "model bench: start-up, settled reference")
                 + common + "Ven_bias en_bias 0 {vdd}\n" + kick.format(tkick="1.5n")
                 + _state_netlist() + f".param gfic = 1\n.ic v({RAIL_NODE}) = {{gfic}}\n"
                 + f".save v(outp) v(outn) v({RAIL_NODE})\n.end\n")
    for name, text in (("startup_rail.cir", rail), ("startup_vco.cir", vco), ("startup_ref.cir", reference)):
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)
    quiet = quiet_circuit(corner, "model bench: start-up, bias and hold", code) + f""".option method=trap
.save v(ready) v(vctrl) v(c1) v(vmid)
.control
set wr_singlescale
op
wrnodev reset_op.ic
tran {STEP_QUIET:g} {T_QUIET:g} 0 {STEP_QUIET:g}
wrdata quiet.txt v(ready) v(vctrl) v(c1) v(vmid)
let vhold = v(vctrl)[length(v(vctrl)) - 1]
echo "vhold_v = $&vhold"
.endc
.end
"""
    figures, _ = run(folder, "quiet.sp", quiet)
    vhold = figures.get("vhold_v")
    if vhold is None:
        raise SimError("start-up: the quiet run printed no vctrl")

    # The runs from reset start Newton from the quiet run's operating point:
    # with every block off several nodes float, and gmin stepping on its own
    # ran the kit resistors' bodies out of range at ff -40 C.
    try:
        with open(os.path.join(folder, "reset_op.ic")) as f:
            reset_op = f.read()
    except OSError as err:
        raise SimError(f"start-up: no operating point from reset: {err}")
    with open(os.path.join(folder, "reset_nodes.inc"), "w") as f:
        f.write(reset_nodesets(reset_op))
    for name in ("startup_rail.cir", "startup_vco.cir"):
        path = os.path.join(folder, name)
        with open(path) as f:
            text = f.read()
        with open(path, "w") as f:
            f.write(text.replace("\n.end\n", "\n.include reset_nodes.inc\n.end\n"))

    deck = f"""* model bench: start-up from reset and the settled reference
.control
set wr_singlescale
source startup_rail.cir
{_sequenced(vdd, p, fref, T_RAIL, STEP_QUIET, STEP_RAIL)}wrdata rail.txt v({RAIL_NODE})
destroy all
source startup_vco.cir
alterparam vhold = {vhold:.6g}
reset
{_sequenced(vdd, p, fref, t_run - 1e-9, STEP_START, STEP_START)}wrdata start.txt v(outp)-v(outn)
destroy all
source startup_ref.cir
alterparam vhold = {vhold:.6g}
{_take_state(state, f_state)}{_kick("fstate")}op
let gf = v({RAIL_NODE})
echo "rail_final_v = $&gf"
let gj = gf - {RAIL_STEP:g}
set gf = "$&gf"
set gj = "$&gj"
destroy all
alterparam gfic = $gf
reset
tran {STEP_START:g} {T_REFERENCE:g} 0 {STEP_START:g}
wrdata settled.txt v(outp)-v(outn)
destroy all
alterparam gfic = $gj
reset
tran {STEP_START:g} {T_REFERENCE:g} 0 {STEP_START:g}
wrdata settled_rail.txt v(outp)-v(outn)
.endc
.end
"""
    figures, log = run(folder, "startup.sp", deck, pauses=4)
    t_vco = [float(v) for v in re.findall(r"^en_vco_s = (\S+)", log, re.M)]
    if len(t_vco) != 2 or "rail_final_v" not in figures:
        raise SimError("start-up: the runs from reset printed no en_vco time or no settled rail")
    return startup_figures(folder, vdd, p, fref, t_vco=t_vco, rail_final=figures["rail_final_v"])


def startup_times(params, fref, t_tail):
    """Class switch, first window's open and close, and the VCO run's end,
    as the sequencer and the search time them from en_vco at 1 ns."""
    tref = 1 / fref
    cycles = olas_model.startup_schedule(params)
    t_class = 1e-9 + cycles["class_c"] * tref
    t_open = 1e-9 + cycles["open"] * tref
    t_close = t_open + params["W_COARSE"] * tref
    return t_class, t_open, t_close, t_open + t_tail


def rail_tail(t, v, v_final, t_from, floor=RAIL_FLOOR):
    """Time constant of the rail's approach to v_final from t_from on, fitted
    to log |v - v_final| where that exceeds floor; infinite when it never
    does.  An error that changes sign or grows fails."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) != len(v) or len(t) < 2 or not np.all(np.isfinite(v)):
        raise SimError("rail: a waveform of unequal columns, too short or not finite")
    if t[-1] <= t_from:
        raise SimError(f"rail: the run ends before {t_from * 1e6:.2f} us")
    err = v[t >= t_from] - v_final
    tt = t[t >= t_from]
    big = np.abs(err) > floor
    if big.sum() < 5:
        return np.inf
    if not (np.all(err[big] > 0) or np.all(err[big] < 0)):
        raise SimError("rail: its error changes sign in its tail")
    slope = np.polyfit(tt[big], np.log(np.abs(err[big])), 1)[0]
    if slope >= 0:
        raise SimError("rail: its error does not decay")
    return -1.0 / slope


def startup_figures(folder, vdd, params, fref=125e6, t_tail=T_TAIL, t_vco=(None, 1e-9), rail_final=None):
    """The start-up deck's figures from its waveforms in folder (see
    startup); t_tail shorter than the run reads only its first part.
    t_vco gives en_vco's time in the rail run and the VCO run, rail_final
    the rail's settled value."""
    p = params
    n = p["N_DIV"]
    t_class, t_open, t_close, t_run = startup_times(p, fref, t_tail)

    # bias ready and hold
    t, ready, vctrl, c1, vmid = read_columns(os.path.join(folder, "quiet.txt"), 5)
    up = crossings(t, ready, vdd / 2)
    if not len(up):
        raise SimError("start-up: ready never rose")
    t = np.asarray(t)
    late = t > t[-1] - 100e-9
    for name, v in (("vctrl", vctrl), ("c1", c1)):
        v = np.asarray(v)
        if np.ptp(v[late]) > 1e-3:
            raise SimError(f"start-up: {name} still moves {np.ptp(v[late]) * 1e3:.1f} mV in the last 100 ns")
    hold = max(settled_after(t, vctrl, HOLD_BAND), settled_after(t, c1, HOLD_BAND))

    # VCO: class B, then class C, against the settled VCO
    ts, vd = read_columns(os.path.join(folder, "start.txt"), 2)
    ts = np.asarray(ts) - (t_vco[1] - 1e-9)
    keep = (ts >= 0) & (ts <= t_run + 1e-12)
    ts, vd = np.asarray(ts)[keep], np.asarray(vd)[keep]
    tr, vr = read_columns(os.path.join(folder, "settled.txt"), 2)
    f_ref = settled_frequency(crossings(tr, vr), T_REFERENCE_FROM, T_REFERENCE)
    ends, env = envelope(ts, vd)
    amp_b = float(env[(ends > t_class - 10e-9) & (ends <= t_class)].mean())
    amp_c = float(env[ends > t_run - 20e-9].mean())
    if amp_b < 0.1 or amp_c < 0.1:
        raise SimError(f"start-up: no oscillation ({amp_b:.3f} V in class B, {amp_c:.3f} V in class C)")
    tc = crossings(ts, vd)

    # Fit the run's last stretch only. After the class step the amplitude
    # loop can still slew and overshoot inside the window (ss -40 C), which
    # no exponential follows, so that part is counted from the crossings.
    centres, freqs = frequency_bins(tc, t_run - T_FIT, t_run)
    tail = tail_fit(centres, freqs - f_ref, tc[-1])
    cycles = window_cycles(tc, t_open, t_close, f_ref, tail)
    err_cycles = cycles - f_ref * (t_close - t_open)
    t_count = min(t_close, tc[-1])
    counted = cycles_between(tc, t_open, t_count) - f_ref * (t_count - t_open)
    tail_share = 1.0 - counted / err_cycles if err_cycles else 0.0

    # Settled: the frequency stays within 0.1 % of where the run settles.
    # A settled tail can sit a few MHz off the reference run, because the
    # varactor taps keep the history of each start for microseconds.
    ends_b = ends[(ends <= t_class) & (env < 0.9 * amp_b)]
    vco_start = float(ends_b[-1] + 2e-9 - 1e-9) if len(ends_b) else 0.0
    cb, fb = frequency_bins(tc, vco_start + 1e-9, t_run)
    tol = 1e-3 * f_ref
    a, tau = tail
    f_final = f_ref + a if np.isinf(tau) else f_ref
    outside = np.nonzero(np.abs(fb - f_final) > tol)[0]
    if len(outside) and outside[-1] == len(fb) - 1:
        if np.isinf(tau) or abs(a) <= tol:
            raise SimError("start-up: the frequency is outside 0.1 % at the end and does not decay")
        settled = tc[-1] + tau * np.log(abs(a) / tol)
    elif len(outside):
        settled = cb[outside[-1] + 1] - F_BIN / 2
    else:
        settled = vco_start + 1e-9
    # rail: the VCO's slope on it from the reference and its twin, its
    # waveform from en_bias
    rail = None
    if t_vco[0] is not None:
        tt, vt = read_columns(os.path.join(folder, "settled_rail.txt"), 2)
        f_low = settled_frequency(crossings(tt, vt), T_REFERENCE_FROM, T_REFERENCE)
        slope = (f_ref - f_low) / RAIL_STEP
        tr_, vr_ = read_columns(os.path.join(folder, "rail.txt"), 2)
        tr_ = np.asarray(tr_) - T_BIAS
        vr_ = np.asarray(vr_)
        tau = rail_tail(tr_, vr_, rail_final, t_vco[0] - T_BIAS + RAIL_FIT_FROM)
        at_vco = float(np.interp(t_vco[0] - T_BIAS, tr_, vr_)) - rail_final
        at_open = float(np.interp(t_vco[0] - T_BIAS + t_open - 1e-9, tr_, vr_)) - rail_final
        rail = dict(t=tr_, v=vr_, v_final=float(rail_final), slope=float(slope), tau=float(tau),
                    t_vco=float(t_vco[0] - T_BIAS), gap_vco=at_vco, gap_open=at_open)
    return dict(ready_s=float(up[0] - 1e-9), hold_settled_s=float(hold - 1e-9), rail=rail,
                hold_offset_v=float(vctrl[-1] - vmid[-1]), vctrl_hold_v=float(vctrl[-1]),
                vco_start_s=vco_start, class_b_amp_v=amp_b, class_c_amp_v=amp_c, vco_settled_s=float(settled - 1e-9),
                first_window_count_err=float(err_cycles / n),
                first_window_tail_share=float(tail_share), first_window_tail_hz=float(a),
                first_window_tail_settled=int(np.isinf(tau)), f_settled_hz=float(f_ref))
