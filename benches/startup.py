import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks  # noqa: E402
import loop  # noqa: E402
import olas_model  # noqa: E402
import olas_spice as sp  # noqa: E402
from loop import FB_PIN, FREF, N_DIV, REF_PIN, TANK, TREF  # noqa: E402

# NODES RELIED ON
# The gate coil's ends and L1's tap inside olas_vco, besides the tank.
GATE = ("xpll.xvco.gp", "xpll.xvco.gn")
RAIL = "xpll.xvco.vct"

# THE LOGIC'S TIMING
# Every enable is low at the operating point with the supply up. en_bias
# rises at T_BIAS. ready crosses the two-flop synchroniser on clk_half (the
# reference's even rising edges), and the sequencer raises en_vco, en_div
# and en_buf at the third clk_half edge after ready. From there the
# sequencer and the search time vint_c and the count windows as the RTL
# does (olas_model.startup_schedule, olas_search's SETTLE, WINDOW and READ).
T_BIAS = 10e-9
LOGIC_DELAY = 0.3e-9          # clk_half edge to the logic's output buffer input
LOGIC_EDGE = 0.1e-9
KICK_A, KICK_T = 50e-6, 0.5e-9  # one current kick on outp at en_vco stands for noise

# SIMULATION
STEP = 5e-12                  # 50 steps a cycle at 4 GHz, 13 at the gate coil's mode
T_RUN = 3e-6                  # the run ends at the second window's close, long before this
TAIL_AFTER = 3 * TREF         # and this after it, so fb's phase is known at the close

# MODE
# The core is in its tank mode when the gate coil's differential swing
# runs through its cycles at a rate inside MODE_BAND; a bin whose swing is
# above MODE_FLOOR and whose rate is outside it counts as time in another
# mode. Only cycles that swing past half the floor count, because the
# millivolt ringing before the core starts crosses zero near 11 GHz and put
# the bin of a clean start at ff 125 C just outside the band.
MODE_BAND = (3.3e9, 4.8e9)
MODE_BIN = 5e-9
MODE_FLOOR = 0.1

# COARSE AND FINE
# The whole PLL runs on transistors through the two coarse windows, where a
# start in the wrong mode or on an unsettled rail shows. The three fine
# decisions are then taken on the codes' counts in their own mode, which the
# same deck gives with the bias enabled at the operating point (the rail
# settled before en_vco): the coarse trials and every code the fine
# decisions and the landing bound can ask for, OWN_CODE each, read over the
# last OWN_READ. The coarse windows take 1.5 us of simulated time; the whole
# search would take 5.2 us, about three and a half times the CPU.
COARSE = 2
OWN_START = 300e-9            # the first code is read until here
OWN_CODE = 50e-9
OWN_READ = 20e-9
OWN_TOL = 2e6                 # the read's two halves agree within this


# SEARCH AS THE LOGIC RUNS IT

def windows(params):
    """The search's five count windows as (open, close) in reference cycles
    after the clk_half edge that raised en_vco, and each next code's time on
    the bank (READ after the close)."""
    return [(a, b, b + params["W_READ"]) for a, b in olas_model.search_windows(params)]


def search_steps(counts, params, first=None):
    """The codes that olas_search puts on the bank for the counts its windows
    take, step by step, and its result: (trial codes, (code, fail)).
    counts(step, code) gives the count of that step's window on that code."""
    first = blocks.START_CODE if first is None else first
    code, kept_code, last_kept, last_count = first, 0, False, 0
    trials = []
    for step in range(5):
        window = params["W_COARSE"] if step < 2 else params["W_FINE"]
        trials.append(code)
        n = counts(step, code)
        kept = n >= window
        after = code if kept else kept_code
        if step < 3:
            code = after | (4 >> step)
        elif step == 3:
            if after == 15:
                return trials, (15, n > window)
            code = after + 1 if kept else after
        else:
            if kept_code == 0 and n < window:
                return trials, (0, True)
            low, high = (last_count, n) if last_kept else (n, last_count)
            return trials, ((kept_code + 1 if abs(high - window) < abs(low - window) else kept_code), False)
        if step <= 3:
            kept_code, last_kept, last_count = after, kept, n
    raise AssertionError("the search ended without a result")


# MEASUREMENTS

def rising(t, v, level):
    """Rising crossings of level, interpolated."""
    return blocks.crossings(t, np.asarray(v, float) - level)


def edges_in(edges, t_open, t_close):
    """Edges in [t_open, t_close), the count the logic's counter takes."""
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges >= t_open) & (edges < t_close)))


def fractional_count(edges, t_open, t_close):
    """Periods of a clock between two instants, its phase taken linear
    between its edges; the instants must lie between its first and last
    edge."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 or not edges[0] <= t_open < t_close <= edges[-1]:
        raise sp.SimError(f"fb edges do not span the window {t_open * 1e9:.1f} to {t_close * 1e9:.1f} ns")
    index = np.arange(len(edges), dtype=float)
    return float(np.interp(t_close, edges, index) - np.interp(t_open, edges, index))


def swing_crossings(t, v, h):
    """Rising zero crossings of cycles that swing past -h and then +h: the
    last zero crossing before each rise through +h that follows a fall
    through -h. A signal that stays inside +-h has none."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    zero = blocks.crossings(t, v)
    marks = np.nonzero((v > h) | (v < -h))[0]
    if not len(marks):
        return np.array([])
    sign = v[marks] > 0
    rise = marks[1:][sign[1:] & ~sign[:-1]]
    low = marks[:-1][sign[1:] & ~sign[:-1]]
    out = []
    for i, j in zip(low, rise):
        c = zero[(zero > t[i]) & (zero <= t[j])]
        if len(c):
            out.append(c[-1])
    return np.array(out)


def mode_time(t, v, t0, t1, band=MODE_BAND, floor=MODE_FLOOR, width=MODE_BIN):
    """Time from t0 to t1 in bins whose swing exceeds floor and whose cycles
    (swing_crossings at half the floor) come at a rate outside band, and the
    rate of each such bin. Returns (seconds outside, [(bin start, rate in
    Hz, swing)])."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) != len(v) or len(t) < 2 or not np.all(np.isfinite(v)):
        raise sp.SimError("mode_time: a waveform of unequal columns, too short or not finite")
    if t[0] > t0 or t[-1] < t1:
        raise sp.SimError(f"mode_time: the waveform does not cover {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns")
    up = swing_crossings(t, v, floor / 2)
    outside, bins = 0.0, []
    for a in np.arange(t0, t1 - width / 2, width):
        b = min(a + width, t1)
        sel = (t >= a) & (t < b)
        swing = float(np.abs(v[sel]).max()) if sel.any() else 0.0
        if swing <= floor:
            continue
        c = up[(up >= a) & (up < b)]
        rate = (len(c) - 1) / (c[-1] - c[0]) if len(c) >= 2 else 0.0
        if not band[0] <= rate <= band[1]:
            outside += b - a
            bins.append((float(a), float(rate), swing))
    return outside, bins


def read_frequency(t, v, t0, t1, tol=OWN_TOL):
    """Frequency from rising crossings between t0 and t1, whose two halves
    must agree within tol."""
    tc = blocks.crossings(t, v)
    mid = 0.5 * (t0 + t1)
    halves = [blocks.frequency(t, v, a, b) for a, b in ((t0, mid), (mid, t1))]
    if abs(halves[1] - halves[0]) > tol:
        raise sp.SimError(f"own mode not settled: {halves[0] / 1e6:.2f} then {halves[1] / 1e6:.2f} MHz "
                          f"between {t0 * 1e9:.0f} and {t1 * 1e9:.0f} ns")
    span = tc[(tc >= t0) & (tc <= t1)]
    return float((len(span) - 1) / (span[-1] - span[0]))


# DECK

def ramp(node):
    return f"min(1, max(0, (time*1e9 - V({node}))/{LOGIC_EDGE * 1e9:g}))"


# The operating point from reset starts Newton from the quiet circuit's
# (blocks.quiet_circuit): from zero, the kit's res_xhigh_po bodies in the
# bias ran out of range and the run printed errors at ss and tt -40 C.
TO_PLL = {"xb.": "xpll.xbias.", "xv.": "xpll.xvco.", "ivco": "xpll.ivco", "icml": "xpll.icml",
          "ibuf": "xpll.ibuf", "iref": "xpll.iref", "vmid": "xpll.vmid", "vint": "xpll.vint"}


def reset_guess(corner, folder):
    """.nodeset lines for the bias and the VCO in olas_pll from the quiet
    circuit's operating point with every enable low."""
    text = (blocks.quiet_circuit(corner, "start-up bench: operating point from reset")
            + ".control\nop\nwrnodev reset_op.ic\n.endc\n.end\n")
    loop.run_deck(folder, "reset_op", text, "reset_op")
    try:
        with open(os.path.join(folder, "reset_op.ic")) as f:
            return blocks.reset_nodesets(f.read(), TO_PLL)
    except OSError as err:
        raise sp.SimError(f"no operating point from reset: {err}")


def deck(corner, title, settled_bias, bank_lines, control, guess=""):
    """olas_pll from reset as the logic drives it: the logic's outputs as
    ramps through kit buffers, en_bias at tbias (ns), en_vco, en_div and
    en_buf at tvco, vint_c at tvc, hold high and en_cp low throughout;
    bank_lines drive the bank pins b3..b0 from nodes lb3..lb0."""
    vdd = corner.vdd
    cells = loop.kit_cells(corner, ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__a22o_1"))
    ref = loop.stimulus("refs", "refs", FREF, "0", vdd)
    buf = "vddl vddl"
    enables = "".join(f"Xl{pin} l{src} 0 0 {buf} {pin} sky130_fd_sc_hd__buf_1\n"
                      for pin, src in (("en_bias", "bias"), ("en_vco", "vco"), ("en_div", "vco"),
                                       ("en_buf", "vco"), ("vint_c", "vc")))
    bank = "".join(f"Xlb{k} lb{k} 0 0 {buf} b{k} sky130_fd_sc_hd__buf_1\n" for k in range(4))
    icp = "\n".join(f"Vicp{k} icp{k} 0 {((loop.ICP_CODE >> k) & 1) * vdd:g}" for k in range(4))
    kick = (f"{KICK_A:g}*min(1, max(0, min((time*1e9 - V(tvco))/0.05, "
            f"(V(tvco) + {KICK_T * 1e9:g} - time*1e9)/0.05)))")
    return f"""* Olas start-up bench: {title}
{corner.includes()}{cells}.include {sp.level("vco")}
.include {sp.level("divider")}
.include {sp.level("pll")}
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
* LOGIC OUTPUTS
Vtbias tbias 0 {-1 if settled_bias else T_BIAS * 1e9:g}
Vtvco tvco 0 1e6
Vtvc tvc 0 1e6
Bbias lbias 0 V = {vdd:.4f}*{ramp("tbias")}
Bvco lvco 0 V = {vdd:.4f}*{ramp("tvco")}
Bvc lvc 0 V = {vdd:.4f}*{ramp("tvc")}
{enables}{bank_lines}{bank}Xlhold vddl 0 0 {buf} hold sky130_fd_sc_hd__buf_1
Xlen_cp 0 0 0 {buf} en_cp sky130_fd_sc_hd__buf_1
{icp}
Bkick 0 {TANK[0]} I = {kick}
{loop.ref_path(ref)}
xpll {REF_PIN} {FB_PIN} clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0
+ en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd 0 olas_pll
{loop.fb_load(corner)}{sp.adc_pins()}{guess}.option method=trap trtol=1000
.control
set wr_singlescale
save v({TANK[0]}) v({TANK[1]}) v({GATE[0]}) v({GATE[1]}) v({FB_PIN}) v(ready) v({RAIL}) v(b3) v(b2) v(b1) v(b0) v(en_vco)
{control}.endc
.end
"""


def bank_from_nodes():
    """Bank bits that move from V(pa<k>) to V(pb<k>) at V(tch) (ns)."""
    lines = ["Vtch tch 0 1e6"]
    for k in range(4):
        first = (blocks.START_CODE >> k) & 1
        lines += [f"Vpa{k} pa{k} 0 {first}", f"Vpb{k} pb{k} 0 {first}",
                  f"Bb{k} lb{k} 0 V = {{vdd}}*(V(pa{k}) + (V(pb{k}) - V(pa{k}))*{ramp('tch')})"]
    return "\n".join(lines) + "\n"


def search_control(vdd, params):
    """The control block of the search run: pause at ready to time the
    sequencer, then at each coarse window's close count fb's rising edges
    in it, decide as olas_search does and put the next code on the bank at
    READ after the close; the run ends at the second window's close."""
    tref = TREF
    class_c = olas_model.startup_schedule(params)["class_c"]
    wins = windows(params)
    lines = [f"let vth = {vdd / 2:.4f}", f"stop when v(ready) > {vdd / 2:.4f}",
             f"tran {STEP:g} {T_RUN:g} 0 {STEP:g}",
             "delete all",
             "let tr = time[length(time)-1]",
             f"let e3 = (floor(tr/{2 * tref:.9e}) + 3)*{2 * tref:.9e}",
             f"let tv = e3*1e9 + {LOGIC_DELAY * 1e9:g}",
             f"let tc = tv + {class_c * tref * 1e9:.6g}",
             "alter vtvco dc = $&tv", "alter vtvc dc = $&tc",
             'echo "ready_s = $&tr"', 'echo "en_vco_s = $&e3"',
             f"let code = {blocks.START_CODE}", "let kept_code = 0", "let last_kept = 0", "let last_count = 0",
             "let result = -1", "let fail = 0"]
    for step, (c_open, c_close, c_change) in enumerate(wins[:COARSE]):
        window = params["W_COARSE"] if step < 2 else params["W_FINE"]
        lines += [f"let topen = e3 + {c_open * tref:.9e}", f"let tclose = e3 + {c_close * tref:.9e}",
                  f"let tchg = (e3 + {c_change * tref:.9e})*1e9 + {LOGIC_DELAY * 1e9:g}",
                  "stop when time > $&tclose", "resume", "delete all",
                  "let n = length(time)",
                  f"let hi = v({FB_PIN}) gt vth",
                  "let t2 = time[1,n-1]",
                  "let rise = hi[1,n-1] gt hi[0,n-2]",
                  "let inw = (t2 ge topen) and (t2 lt tclose)",
                  "let cnt = mean(rise*inw)*(n-1)",
                  f"let kept = cnt ge {window}",
                  "let after = kept*code + (1-kept)*kept_code",
                  f'echo "window{step}_code = $&code"', f'echo "window{step}_count = $&cnt"']
        lines += [f"let next = after + {4 >> step}",
                  "let kept_code = after"]
        for k in range(4):
            lines += [f"let pb = floor(code/{1 << k}) - 2*floor(code/{2 << k})",
                      f"let nb = floor(next/{1 << k}) - 2*floor(next/{2 << k})",
                      f"alter vpa{k} dc = $&pb", f"alter vpb{k} dc = $&nb"]
        lines += ["alter vtch dc = $&tchg", "let code = next"]
    lines += ['echo "kept_code = $&kept_code"',
              f"let tend = tclose + {TAIL_AFTER:.6e}", "stop when time > $&tend", "resume",
              f"wrdata search.txt v({TANK[0]})-v({TANK[1]}) v({GATE[0]})-v({GATE[1]}) v({FB_PIN}) v({RAIL})"]
    return "\n".join(lines) + "\n"


def bank_pwl(codes, t_first, t_code, vdd):
    """Bank bits stepping through codes, the first from t = 0, each next
    t_code after the one before from t_first on."""
    lines = []
    for k in range(4):
        points = [(0.0, (codes[0] >> k) & 1)]
        for j, code in enumerate(codes[1:], 1):
            t = t_first + j * t_code - t_code
            points += [(t, points[-1][1]), (t + LOGIC_EDGE, (code >> k) & 1)]
        pwl = " ".join(f"{t:.6g} {b * vdd:g}" for t, b in points)
        lines.append(f"Vbank{k} lb{k} 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def own_control(vdd, params, t_end):
    class_c = olas_model.startup_schedule(params)["class_c"]
    tv = 1 + LOGIC_DELAY * 1e9
    return (f"alter vtvco dc = {tv:g}\nalter vtvc dc = {tv + class_c * TREF * 1e9:g}\n"
            f"tran {STEP:g} {t_end:.6g} 0 {STEP:g}\n"
            f"wrdata own.txt v({TANK[0]})-v({TANK[1]}) v({RAIL})\n")


# BENCH

def own_codes(coarse, kept):
    """Codes to read in their own mode: the coarse trials, and every code
    that the fine decisions from kept and the landing bound can ask for."""
    return list(dict.fromkeys([blocks.START_CODE] + list(coarse)
                              + [c for c in range(kept - 1, kept + 6) if 0 <= c < 16]))


def fine_ends(coarse_counts, f_own, params, fref=FREF):
    """The search's result from the coarse windows' counts and, for the fine
    windows, the codes' own counts with fb's phase taking floor or ceiling:
    {(code, fail)}, and the floor result."""
    ends, floor_end = set(), None
    for mask in range(8):
        def count(step, code, mask=mask):
            if step < COARSE:
                return coarse_counts[step]
            if code not in f_own:
                raise sp.SimError(f"code {code} was not read in its own mode")
            window = params["W_COARSE"] if step < 2 else params["W_FINE"]
            low, *high = olas_model.window_counts(f_own[code], fref, window, N_DIV)
            return high[0] if high and (mask >> (step - COARSE)) & 1 else low
        _, end = search_steps(count, params)
        ends.add(end)
        if mask == 0:
            floor_end = end
    return ends, floor_end


def body(corner):
    params = olas_model.rtl_params()
    vdd = corner.vdd
    folder = corner.dir
    wins = windows(params)

    # FROM RESET THROUGH THE COARSE WINDOWS
    text = deck(corner, "from reset through the coarse windows as the logic runs them", False,
                bank_from_nodes(), search_control(vdd, params), reset_guess(corner, folder))
    figures, _ = loop.run_deck(folder, "search", text, "search", stops=2 + COARSE)
    t_ready, t_vco, kept = sp.need(figures, "ready_s", "en_vco_s", "kept_code")
    t, vd, vg, fb, rail = blocks.read_columns(os.path.join(folder, "search.txt"), 5)
    fb_edges = rising(t, fb, vdd / 2)
    deck_codes = [int(v) for v in sp.need(figures, *[f"window{s}_code" for s in range(COARSE)])]
    deck_counts = [int(round(v)) for v in sp.need(figures, *[f"window{s}_count" for s in range(COARSE)])]

    # the deck's decisions replayed as olas_search takes them
    trials, _ = search_steps(lambda s, code: deck_counts[s] if s < COARSE else 0, params)
    if trials[:COARSE] != deck_codes:
        raise sp.SimError(f"the deck put codes {deck_codes} on the bank where the search puts {trials[:COARSE]}")
    if int(kept) != trials[COARSE] & 12:
        raise sp.SimError(f"the deck kept code {kept:.0f} where the search keeps {trials[COARSE] & 12}")
    opens = [(t_vco + a * TREF, t_vco + b * TREF) for a, b, _ in wins[:COARSE]]
    for s, (a, b) in enumerate(opens):
        mine = edges_in(fb_edges, a, b)
        near = np.min(np.abs(np.concatenate([fb_edges - a, fb_edges - b])))
        if mine != deck_counts[s] and near > 2 * STEP:
            raise sp.SimError(f"window {s}: the deck counted {deck_counts[s]} fb edges, the waveform {mine}")

    # OWN MODE: the rail settled before en_vco
    codes = own_codes(deck_codes, int(kept))
    t_own = OWN_START + (len(codes) - 1) * OWN_CODE
    own_text = deck(corner, "bias enabled at the operating point, each code in its own mode", True,
                    bank_pwl(codes, OWN_START, OWN_CODE, vdd), own_control(vdd, params, t_own))
    loop.run_deck(folder, "own", own_text, "own")
    to, vo, rail_own = blocks.read_columns(os.path.join(folder, "own.txt"), 3)
    to, rail_own = np.asarray(to), np.asarray(rail_own)
    f_own, rail_end = {}, {}
    for j, code in enumerate(codes):
        b = OWN_START + j * OWN_CODE
        f_own[code] = read_frequency(to, vo, b - OWN_READ, b)
        rail_end[code] = float(np.mean(rail_own[(to >= b - OWN_READ) & (to < b)]))

    # FIGURES
    out = {"ready_ns": (t_ready - T_BIAS) * 1e9, "en_vco_ns": (t_vco - T_BIAS) * 1e9}
    outside, bins = mode_time(t, vg, t_vco, opens[-1][1])
    out["outside_mode_ns"] = outside * 1e9
    if bins:
        out["outside_first_ns"] = (bins[0][0] - t_vco) * 1e9
        out["outside_last_ns"] = (bins[-1][0] + MODE_BIN - t_vco) * 1e9
        out["outside_rate_ghz"] = max(r for _, r, _ in bins) / 1e9
    worst = 0.0
    for s, ((a, b), code) in enumerate(zip(opens, deck_codes)):
        exact = (b - a) * f_own[code] / N_DIV
        err = fractional_count(fb_edges, a, b) - exact
        out.update({f"window{s}_code": code, f"window{s}_count": deck_counts[s],
                    f"window{s}_own_count": exact, f"window{s}_count_err": err})
        worst = max(worst, abs(err))
    out["count_err_max"] = worst
    rail_open = float(np.interp(opens[0][0], np.asarray(t), rail))
    out["rail_open_v"] = rail_open
    out["rail_final_v"] = rail_end[blocks.START_CODE]
    out["rail_gap_pct"] = 100 * (rail_open - rail_end[blocks.START_CODE]) / rail_end[blocks.START_CODE]

    ends, end = fine_ends(deck_counts, f_own, params)
    target = N_DIV * FREF
    f_mid = np.array([f_own.get(c, np.nan) for c in range(16)])
    margins = []
    for code, fail in ends:
        bound = olas_model.landing_bound(f_mid, code, FREF, params)
        margins.append(bound - abs(f_own[code] - target) if not fail else -abs(f_own[code] - target))
    out["kept_code"] = int(kept)
    out["end_code"] = end[0]
    out["end_codes"] = len(ends)
    out["search_fail"] = int(any(fail for _, fail in ends))
    out["landing_mhz"] = (f_own[end[0]] - target) / 1e6
    out["landing_margin_mhz"] = min(margins) / 1e6
    out["cpu_s"] = sum(loop.CPU.values())
    sp.report(out)


if __name__ == "__main__":
    sp.main(body)
