import os
import re
import resource
import subprocess
import sys
import threading

# one BLAS thread: with OpenBLAS's own threads on a busy machine the model's
# 4x4 matrix exponentials ran about 100 times slower
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks  # noqa: E402
import olas_model  # noqa: E402
import olas_spice as sp  # noqa: E402

# NODES AND PROBES RELIED ON
# Inside olas_pll: the tank and the supply probes of each block (vam_<block>,
# vdd to the block's rail). Outside it: the PFD's two inputs as the deck names
# them.
TANK = ("xpll.outp", "xpll.outn")
C1_NODE = "xpll.c1"
PFD_RESET = ("xpll.xpfd.rstb", "xpll.xpfd.rstbu")   # the PFD's flop resets
PROBE = "v.xpll.vam_{}#branch"
BLOCKS = ("bias", "vco", "div", "buf", "pfd", "cp")
REF_PIN, FB_PIN = "ref", "fb"

# LOOP
FREF = 125e6                  # ref_b: 4.00 GHz with N = 32
TREF = 1 / FREF
N_DIV = 32
F_TARGET = N_DIV * FREF
ICP_CODE = 6                  # 140 uA, the register's default

# SIMULATION
STEP_T = 10e-12               # runs T and B and T's seeds, the step run 0 takes
STEP_A = 40e-12               # run A: no 4 GHz node, so the PFD's edges set the step
TOL_A = "trtol=1 chgtol=1e-16"  # run A: ff bounced +-6 ps near zero offset at the defaults
KICK = 0.05                   # V: tank .ic each side off its operating point
T_ALIGN = 28e-9               # pre-roll pause: fb timed, the reference placed
T_LEAD = 6e-9                 # first fb edge of the closed loop at least this after it
EDGE_A = 0.02                 # stimulus: tanh(sin/EDGE_A), ~56 ps edges
EDGE_RUN_A = 0.08             # run A: ~220 ps edges for the stimulus and fb, five steps each
T_DIV = 24e-9                 # runs T and B: the divider starts (its first fb edge ~20 ns later)
T_STOP = 54e-9                # runs T and B: the pause, fb's fourth edge before it (ss 49 ns)
T_EN = 1e-9                   # runs T and B: en_cp rises this after the fb edge ahead of the first pair
PER_SLACK = 0.015             # runs T and B: fb's period may differ this much from TREF

# RUNS
# Runs T and A start as run B does, with the pump's sources settled, and the
# first pair lands PHASE_ERROR_T beyond run 0's static offset (ref ahead).
# Run T runs 110 cycles after its error. With run 0 loaded by the VCO's
# C(vctrl), 70 cycles left the undershoot of the loop's slow tail 5.53 ps
# from run 0 at tt. Run A is placed from and judged
# against its own run 0, the zero-charge offset of its deck opened at C1;
# started there it stayed within 0.51 ps over 80 cycles at ss.
PHASE_ERROR_T = 30e-12        # ref ahead of fb at the first pair, beyond run 0's offset
PLACE_TOL = 10e-12            # a first pair further than this from its placement fails the run
CYCLES_T = 110                # run T after its phase error (0.88 us)
SETTLED_T = 20                # run T: cycles in lock after en_cp before the phase error
CYCLES_A = 80                 # run A after the first pair (0.64 us)
PRE_B, POST_B = 4, 40         # run B: cycles before and after the step (overshoot near cycle 30)
STEP_B = 0.5e-9               # run B: reference step (later)
WINDOW = 20                   # reference cycles judged at the end
FIT_BOUNDS = (0.1, 10.0)      # run B: scales of the loop gain and C1 the fit may take
TAIL_SPAN = (300, 900)        # model cycles whose log-slope gives the slowest mode
BAND = 5e-12                  # lock band
VC_POINTS = (-0.15, 0.0, 0.15)  # vco_points around vmid for the preset's fit

# RUN T'S PRESET FROM THE WHOLE DECK
# The whole deck's VCO runs about 0.5 % off the VCO-only fit, which would start
# run T 20 MHz off and leave the slow mode tens of ps to go. Two open-loop runs
# of run T's own deck (pump off) measure the tank over SEED_SPAN, the second at
# the first's correction by the fit's Kvco; the secant of the two sets vctrl.
SEED_SPAN = (50e-9, 80e-9)    # amplitude loop settled from 50 ns (tt: within 0.1 MHz)
SEED_LEAST = 0.05             # V: the second point at least this far from the first (0.3 MHz is 2 % of Kvco)

# RUN 0
BRACKET = 200e-12             # static offset searched within +-BRACKET
REFINE = 2                    # false-position steps inside the bracket (Illinois)
CYCLES_0 = 4                  # reference cycles a trial; the PFD is on from the second
STEP_0 = 10e-12               # 5 ps moved the offset by 0.04 ps

# REFERENCE AND FB ROUTES
# 150 um of met2 at 0.14 um: the kit's res_generic_m2 gives 184 ohm; the kit's
# met2-to-field 17.5 aF/um2 and 0.108 fF/um a side give 33 fF, split at the ends.
ROUTE_L_UM, ROUTE_W_UM, ROUTE_C = 150, 0.14, 33e-15
FB_FLOPS = 6                  # the fb-clocked counter and watchdog


# MEASUREMENTS

def rising_edges(t, v, level):
    """Rising crossings of v through level, interpolated (the model bench's)."""
    return np.asarray(blocks.crossings(t, v, level, rising=True))


def pair_offsets(ref_edges, fb_edges, t_from, tref=TREF):
    """fb minus ref (s) for every ref edge after t_from, edge k of ref with
    edge k of fb from the first pair on. A slipped cycle, a missing edge or
    an extra one puts a pair beyond half a period and raises."""
    ref = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    ref = ref[ref > t_from]
    if len(ref) < 2 or len(fb) < 2:
        raise sp.SimError(f"only {len(ref)} ref and {len(fb)} fb edges after {t_from * 1e9:.2f} ns")
    k0 = int(np.argmin(np.abs(fb - ref[0])))
    n = min(len(ref), len(fb) - k0)
    if n < len(ref) - 1:
        raise sp.SimError(f"fb stops: {len(fb) - k0} fb edges for {len(ref)} ref edges")
    ref, fb = ref[:n], fb[k0:k0 + n]
    offsets = fb - ref
    bad = np.nonzero(np.abs(offsets) >= tref / 2)[0]
    if len(bad):
        raise sp.SimError(f"the loop slipped a cycle: fb is {offsets[bad[0]] * 1e9:.2f} ns from "
                          f"the ref edge at {ref[bad[0]] * 1e9:.2f} ns")
    return ref, offsets


def lock_error(offsets, settled, window=WINDOW):
    """Largest distance of the offset from its settled value over the last
    window."""
    x = np.asarray(offsets, float)[-window:]
    if len(x) < window or not np.all(np.isfinite(x)) or not np.isfinite(settled):
        raise sp.SimError(f"{len(x)} finite offsets and settled value {settled}: {window} needed")
    return float(np.abs(x - settled).max())


def final_stretch(offsets, tail, window=WINDOW):
    """The run's own estimate of its final offset: the last window's mean
    moved on by what the loop's slowest mode (time constant `tail` cycles)
    still has to go, as the change from the window before shows. Returns
    (final, left)."""
    x = np.asarray(offsets, float)
    if len(x) < 2 * window or not np.all(np.isfinite(x)) or not tail > 0:
        raise sp.SimError(f"{len(x)} offsets, tail {tail}: {2 * window} finite offsets and a tail needed")
    last = x[-window:].mean()
    change = last - x[-2 * window:-window].mean()
    r = np.exp(-window / tail)
    left = change * r / (1 - r)
    return float(last + left), float(left)


def tail_cycles(params):
    """Time constant, in reference cycles, of the slowest mode of the
    model's loop at params: the log-slope of its phase-step response's tail."""
    step = 0.05 / params["fref"]
    _, off, _ = olas_model.step_response(step=step, cycles_before=0, cycles_after=TAIL_SPAN[1], **params)
    k = np.arange(TAIL_SPAN[0], TAIL_SPAN[1])
    y = np.abs(off[k])
    if np.any(y <= 0):
        raise sp.SimError("the model's step response crosses zero in its tail")
    slope = np.polyfit(k, np.log(y), 1)[0]
    if not slope < 0:
        raise sp.SimError("the model's step response does not decay")
    return float(-1 / slope)


def fit_points(points, f_target=F_TARGET):
    """Quadratic f(vctrl) through the VCO points, the vctrl where it meets
    f_target (rising, at most half the points' span outside them), and the
    slope, curvature, C(vctrl) and amplitude there."""
    v = np.array([p["vctrl"] for p in points], float)
    f = np.array([p["f_hz"] for p in points], float)
    if len(v) < 3 or len(set(v)) < 3:
        raise sp.SimError(f"{len(v)} VCO points: three distinct ones needed for the fit")
    c2, c1, c0 = np.polyfit(v, f, 2)
    span = v.max() - v.min()
    roots = [r.real for r in np.roots([c2, c1, c0 - f_target]) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if v.min() - span / 2 <= r <= v.max() + span / 2 and 2 * c2 * r + c1 > 0]
    if not roots:
        raise sp.SimError(f"the code's f(vctrl) does not reach {f_target / 1e6:.0f} MHz near "
                          f"{v.min():.3f}-{v.max():.3f} V ({f.min() / 1e6:.0f}-{f.max() / 1e6:.0f} MHz)")
    v_lock = min(roots, key=lambda r: abs(r - v.mean()))
    order = np.argsort(v)
    return dict(v_lock=float(v_lock), k1=float(2 * c2 * v_lock + c1), k2=float(c2),
                c_vctrl=float(np.interp(v_lock, v[order], [points[i]["c_vctrl_f"] for i in order])),
                amp=float(np.interp(v_lock, v[order], [points[i]["amp_v"] for i in order])))


def settle_time(ref_times, offsets, settled, band=BAND):
    """Time from the first edge until the offset stays within band of its
    settled value, or None when it is outside the band at the run's last
    edge."""
    t = np.asarray(ref_times, float)
    out = np.nonzero(np.abs(np.asarray(offsets, float) - settled) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == len(t) - 1:
        return None
    return float(t[out[-1] + 1] - t[0])


def count_errors(tank_rise, fb_edges, n_div=N_DIV):
    """fb periods that do not hold exactly n_div tank periods. Each window
    runs from one fb edge to the next, moved by a fixed amount so that its
    ends fall half a tank period from the tank's edges. Returns (errors,
    counts)."""
    tc = np.asarray(tank_rise, float)
    fb = np.asarray(fb_edges, float)
    fb = fb[(fb > tc[0]) & (fb < tc[-1])] if len(tc) else fb
    if len(fb) < 2 or len(tc) < n_div:
        raise sp.SimError(f"{len(fb)} fb edges and {len(tc)} tank edges: nothing to count")
    k = np.searchsorted(tc, fb) - 1
    phase = (fb - tc[k]) / (tc[k + 1] - tc[k])
    mean = np.angle(np.exp(2j * np.pi * phase).mean()) / (2 * np.pi) % 1.0
    period = np.median(np.diff(tc))
    ends = fb - (mean - 0.5) * period
    counts = np.diff(np.searchsorted(tc, ends))
    return int(np.count_nonzero(counts != n_div)), counts


def mean_over(t, i, t0, t1):
    """Mean of i over [t0, t1], trapezoids, the ends interpolated."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise sp.SimError(f"power window {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t1 - t0))


def block_power(t, waves, vdd, t0, t1, names=BLOCKS):
    """Mean supply power of each block over [t0, t1] from its probe. A block
    whose mean current is not positive (a reversed or dead probe) raises,
    with its name."""
    power = {}
    for name in names:
        probe = PROBE.format(name)
        if probe not in waves:
            raise sp.SimError(f"block {name}: no supply probe {probe} in the run")
        current = mean_over(t, waves[probe], t0, t1)
        if not current > 0:
            raise sp.SimError(f"block {name}: mean supply current {current * 1e6:.3f} uA, not positive")
        power[name] = vdd * current
    return power


def find_step(ref_times, tref=TREF, least=0.1e-9):
    """The reference step as the run made it: the index of the first ref edge
    after it and its size (one interval longer than tref)."""
    gaps = np.diff(np.asarray(ref_times, float)) - tref
    k = int(np.argmax(np.abs(gaps)))
    if abs(gaps[k]) < least:
        raise sp.SimError(f"no reference step in the run (largest interval change {gaps[k] * 1e12:.1f} ps)")
    others = np.delete(gaps, k)
    if len(others) and np.abs(others).max() > 0.1 * abs(gaps[k]):
        raise sp.SimError("the reference moves outside its step")
    return k + 1, float(gaps[k])


def step_after(offsets, k_step, before=None):
    """The run's response to its reference step: the offsets from the step
    on, taken from the mean of the `before` cycles ahead of it (all of them
    by default)."""
    x = np.asarray(offsets, float)
    before = k_step if before is None else before
    if k_step < 1 or before < 1 or before > k_step or len(x) <= k_step:
        raise sp.SimError(f"step at cycle {k_step} of {len(x)}: no cycles on one side")
    if not np.all(np.isfinite(x[k_step - before:])):
        raise sp.SimError("a step response with offsets that are not numbers")
    return x[k_step:] - x[k_step - before:k_step].mean()


def model_step(params, step, cycles):
    """The model's step_response at params, from the step on."""
    _, off, _ = olas_model.step_response(step=step, cycles_before=0, cycles_after=cycles, **params)
    return off


def step_gap(offsets, k_step, step, params, before=None):
    """Largest gap between the run's response to the reference step and the
    model's step_response at params over every cycle after the step, in
    percent of the step."""
    after = step_after(offsets, k_step, before)
    return float(100 * np.max(np.abs(after - model_step(params, step, len(after)))) / abs(step))


def overshoot_pct(after, step):
    """Largest excursion of a step response past its settled value (zero) on
    the far side from where the step put it, in percent of the step; zero
    when it never crosses."""
    x = np.asarray(after, float)
    if len(x) < 2 or not np.all(np.isfinite(x)) or not abs(step) > 0:
        raise sp.SimError(f"{len(x)} cycles and a step of {step}: no overshoot to read")
    return float(100 * max(0.0, np.max(x * np.sign(step))) / abs(step))


def natural(params):
    """Natural frequency (Hz) and damping of the loop's second-order
    approximation: wn^2 = Icp Kvco / (N C1), zeta = R C1 wn / 2."""
    wn = np.sqrt(params["icp"] * params["kvco"] / (params["n"] * params["c1"]))
    return float(wn / (2 * np.pi)), float(params["r"] * params["c1"] * wn / 2)


def fit_step(after, step, params, least=POST_B, bounds=FIT_BOUNDS):
    """The model's loop fitted to a measured step response by least squares
    over every cycle, with the loop gain (Icp Kvco) and C1 scaled from params.
    Returns the fitted params, the two scales and the largest residual in
    percent of the step."""
    x = np.asarray(after, float)
    if len(x) < least or not np.all(np.isfinite(x)) or not abs(step) > 0:
        raise sp.SimError(f"{len(x)} cycles after a step of {step}: {least} finite ones needed for the fit")

    def scaled(u):
        gain, c1 = np.exp(u)
        return dict(params, icp=params["icp"] * gain, c1=params["c1"] * c1)

    def residual(u):
        return (model_step(scaled(u), step, len(x)) - x) / step

    lo, hi = np.log(bounds[0]), np.log(bounds[1])
    sol = least_squares(residual, [0.0, 0.0], bounds=([lo, lo], [hi, hi]), x_scale=0.3, diff_step=1e-3)
    if not sol.success or np.any(np.isclose(sol.x, lo)) or np.any(np.isclose(sol.x, hi)):
        raise sp.SimError(f"the model's loop does not fit the step response (scales {np.exp(sol.x)})")
    gain, c1 = np.exp(sol.x)
    return scaled(sol.x), float(gain), float(c1), float(100 * np.max(np.abs(sol.fun)))


def step_figures(offsets, k_step, step, params, key="run_b"):
    """The step response against the model: the overshoot of the run and of
    the model over the same cycles, and the natural frequency, damping and
    peaking of the model's loop fitted to the run beside the model's own."""
    after = step_after(offsets, k_step)
    model = model_step(params, step, len(after))
    fitted, gain, c1, resid = fit_step(after, step, params)
    fn_model, zeta_model = natural(params)
    fn_fit, zeta_fit = natural(fitted)
    return {f"step_cycles_{key}": len(after),
            f"step_overshoot_{key}_pct": overshoot_pct(after, step),
            "step_overshoot_model_pct": overshoot_pct(model, step),
            f"peaking_fit_{key}_db": olas_model.frequency_figures(**fitted)["peaking_db"],
            "peaking_model_db": olas_model.frequency_figures(**params)["peaking_db"],
            f"fn_fit_{key}_mhz": fn_fit / 1e6, "fn_model_mhz": fn_model / 1e6,
            f"zeta_fit_{key}": zeta_fit, "zeta_model": zeta_model,
            f"gain_fit_{key}": gain, f"c1_fit_{key}": c1, f"fit_resid_{key}_pct": resid}


# RUNNING NGSPICE

CPU = {}
CPU_LOCK = threading.Lock()


def book(label, seconds):
    with CPU_LOCK:
        CPU[label] = CPU.get(label, 0.0) + seconds


def run_deck(folder, name, text, label, stops=0):
    """Run one deck in its own folder as olas_spice.run does, allowing the
    `stops` pauses that the deck asks for, and book its CPU seconds under
    `label`. Returns (figures, log)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(sp.SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    sp.progress(f"{label} {name}", text)
    proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = proc.stdout.read()
    proc.stdout.close()
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    book(label, usage.ru_utime + usage.ru_stime)
    sp.progress(f"{label} {name}", text, ended=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(out)
    sp.check_log(deck, proc.returncode, out, stops)
    figures = sp.figures_of(out)
    return figures, out


# DECK PIECES

def netlist_cells(corner):
    """The subcircuits of the corner's cells netlist, by name."""
    with open(corner.netlist) as f:
        text = f.read()
    return {m.group(1): m.group(0)
            for m in re.finditer(r"^\.subckt\s+(\S+)\s.*?^\.ends[^\n]*", text, re.M | re.S | re.I)}


def kit_cells(corner, names):
    """Subcircuits of the kit's standard cells that the cells list does not
    pull in already, taken from the kit's own library netlist."""
    have = netlist_cells(corner)
    root = os.environ.get("PDK_ROOT")
    if not root:
        with open(corner.header) as f:
            m = re.search(r"(\S+)/sky130A/libs\.tech/", f.read())
        root = m.group(1) if m else None
    if not root:
        raise sp.SimError("no PDK_ROOT and no kit path in the header: the mux cell cannot be found")
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.exists(path):
        raise sp.SimError(f"missing kit library {path}")
    with open(path) as f:
        text = f.read()
    out = []
    for name in names:
        if name in have:
            continue
        m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S)
        if not m:
            raise sp.SimError(f"{name} is not in {path}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def stimulus(name, node, freq, delay, vdd, step=None, freq_node=None, edge=EDGE_A):
    """A clock from the bench: tanh-shaped edges (~56 ps with EDGE_A), low
    until its phase passes 3/4 of a cycle so the operating point sees it
    low. `delay` is an expression in seconds (a source's volts moved by the
    control block, for one); step=(size in s, node with its time in ns)
    moves the clock later from that time on; freq_node's volts offset the
    frequency in ppm."""
    d = delay
    if step:
        d += f" + {step[0]:.4e}*(time*1e9 > V({step[1]}) ? 1 : 0)"
    rate = f"{freq:.9e}" if freq_node is None else f"{freq:.9e}*(1 + 1e-6*V({freq_node}))"
    phase = f"{rate}*(time - ({d}))"
    clock = (f"({phase} > 0.75) ? "
             f"{vdd:.4f}*0.5*(1 + tanh(sin(6.283185307179586*{phase})/{edge})) : 0")
    return f"B{name} {node} 0 V = {clock}\n"


def ref_path(stim):
    """The reference from the bench through the logic's mux output cell
    (ref = ref_a.en_a + ref_b.en_b, ref_b selected) and the route to the PFD."""
    return f"""* REFERENCE: kit buffer as its source, the mux's output cell, route to the PFD
{stim}Xrin refs 0 0 vddl vddl refb sky130_fd_sc_hd__buf_1
Xmux 0 0 refb vddl 0 0 vddl vddl refm sky130_fd_sc_hd__a22o_1
Cw_refm refm 0 {ROUTE_C / 2:.4g}
Rw_ref refm {REF_PIN} sky130_fd_pr__res_generic_m2 w={ROUTE_W_UM} l={ROUTE_L_UM}
Cw_ref {REF_PIN} 0 {ROUTE_C / 2:.4g}
"""


def fb_flops(corner, count=FB_FLOPS):
    """The fb-clocked flops as one copy of the kit's dfrtp_1 with every
    device at m=count. The flops share clock, data, reset and supply and
    drive nothing, so they move together, and one copy costs a sixth of the
    device evaluations. An m= on the cell's own instance line is not passed
    down to the kit's devices, so it goes on each device line."""
    name = "sky130_fd_sc_hd__dfrtp_1"
    text = netlist_cells(corner).get(name) or kit_cells(corner, (name,)).strip()
    lines = text.splitlines()
    body = lines[1:-1]
    if not body or any(not ln.strip() or ln[0] not in "Xx*" for ln in body):
        raise sp.SimError(f"{name}: a line other than a device on one line (X...) in its subcircuit")
    ports = lines[0].split()[2:]
    devices = [ln if ln.startswith("*") else f"{ln} m={count}" for ln in body]
    return "\n".join([f".subckt olas_fb_flops {' '.join(ports)}", *devices, ".ends olas_fb_flops"]) + "\n"


def fb_load(corner):
    """fb's route to the logic and the clock pins of its fb-clocked flops."""
    return f"""* FB LOAD: route to the logic, its counter and watchdog flops
{fb_flops(corner)}Cw_fb {FB_PIN} 0 {ROUTE_C / 2:.4g}
Rw_fb {FB_PIN} fbl sky130_fd_pr__res_generic_m2 w={ROUTE_W_UM} l={ROUTE_L_UM}
Cw_fbl fbl 0 {ROUTE_C / 2:.4g}
Xff fbl 0 vddl 0 0 vddl vddl qff olas_fb_flops
"""


def levels(vdd, code, icp_code=ICP_CODE):
    """The logic's static outputs as levels."""
    bits = [f"Vb{k} b{k} 0 {((code >> k) & 1) * vdd:g}" for k in range(4)]
    bits += [f"Vicp{k} icp{k} 0 {((icp_code >> k) & 1) * vdd:g}" for k in range(4)]
    return "\n".join(bits) + "\n"


def bias_loads(pins=("ivco", "icml", "ibuf")):
    """nfet diodes for the bias outputs whose blocks are not in the deck."""
    return "".join(f"Xl{k} {pin} {pin} 0 0 {blocks.DIODE}\n" for k, pin in enumerate(pins, 1))


# RUN 0: STATIC OFFSET

def deck_run0(corner, v_lock, c_vctrl):
    """c_vctrl: the VCO's C(vctrl) at v_lock, in F, as the VCO points measure it."""
    try:
        c_load = float(c_vctrl)
    except (TypeError, ValueError):
        c_load = float("nan")
    if not 0 < c_load < 1e-9:
        raise sp.SimError(f"run 0: C(vctrl) of {c_vctrl!r} F is no varactor load for vctrl")
    vdd = corner.vdd
    t_end = CYCLES_0 * TREF + 4e-9
    t_k = 2e-9 + (CYCLES_0 - 1) * TREF
    t_on = 2e-9 + 1.5 * TREF          # PFD on between two pairs
    # the reference's first edge at 2 ns; the fb clock starts at 0.5 ns
    ref = stimulus("refs", "refs", FREF, "-6e-9", vdd)
    clock = stimulus("fbs", "fbs", 4 * FREF, "1e-12*V(dfb) - 1.5e-9", vdd)
    return f"""* Olas loop bench: run 0, static ref-fb offset for zero net charge a cycle
{corner.includes()}{kit_cells(corner, ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__a22o_1"))}
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Ven en 0 {{vdd}}
Ven_pfd en_pfd 0 pwl(0 0 {t_on:.4g} 0 {t_on + 0.1e-9:.4g} {{vdd}})
Vhold hold 0 0
Vvint_c vint_c 0 {{vdd}}
{levels(vdd, 0)}
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
{bias_loads()}{ref_path(ref)}
* FB: the divider's last two stages from a 500 MHz clock (dfb in ps)
Vdfb dfb 0 0
{clock}Xfin fbs 0 0 vdd vdd k2 sky130_fd_sc_hd__inv_1
Xt3 k2 q3 k3 vdd 0 olas_tspc_div2
Xt4 k3 q4 {FB_PIN} vdd 0 olas_tspc_div2
{fb_load(corner)}
* PFD, pump and filter; C1's node held at the lock point, the pump's
* charge counted at its output (Vcps)
Xpfd {REF_PIN} {FB_PIN} up upb dn dnb en_pfd vdd 0 olas_pfd
Xcp up upb dn dnb cpo c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd 0 olas_cp
Vcps cpo vctrl 0
Xlpf vctrl c1 0 olas_lpf
* the next stage's load: the VCO's varactors, its C(vctrl) at the lock point
* from the VCO points; without it each pump pulse swings vctrl about three
* times as far and the pump's zero-charge offset moves
Cvco vctrl 0 {c_load:.4e}
Vc1 c1 0 {v_lock:.5f}
.option method=trap
.control
let vth = {vdd / 2:.4f}
set pass = 0
set dlo = 0
set dhi = 0
set side = 0
while $pass < {REFINE + 3}
  let dm = 0
  if $pass = 1
    let dm = $dlo
  end
  if $pass = 2
    let dm = $dhi
  end
  if $pass > 2
    let dm = $dlo - $qlo*($dhi - $dlo)/($qhi - $qlo)
  end
  alter vdfb dc = $&dm
  tran {STEP_0:g} {t_end:.6g} 0 {STEP_0:g}
  let off = 1
  let q1 = 1
  let q2 = 1
  meas tran off trig v({REF_PIN}) val=vth rise={CYCLES_0} targ v({FB_PIN}) val=vth rise=1 td={t_k - TREF / 2:.6g}
  meas tran q1 integ i(vcps) from={t_end - 2 * TREF:.6g} to={t_end - TREF:.6g}
  meas tran q2 integ i(vcps) from={t_end - TREF:.6g} to={t_end:.6g}
  echo "trial $&dm $&off $&q1 $&q2"
  if $pass = 0
    let path = -1
    meas tran path trig v(refs) val=vth rise={CYCLES_0} targ v({REF_PIN}) val=vth rise={CYCLES_0}
    echo "ref_path_s = $&path"
    let s0 = (-{BRACKET:.4e} - off) - {TREF:.6e}*floor((-{BRACKET:.4e} - off)/{TREF:.6e})
    let lo = s0*1e12
    let hi = (s0 + {2 * BRACKET:.4e})*1e12
    set dlo = "$&lo"
    set dhi = "$&hi"
  end
  if $pass = 1
    set qlo = "$&q2"
  end
  if $pass = 2
    set qhi = "$&q2"
  end
  if $pass > 2
    if q2 < 0
      set dlo = "$&dm"
      set qlo = "$&q2"
      if $side = -1
        let half = $qhi/2
        set qhi = "$&half"
      end
      set side = -1
    else
      set dhi = "$&dm"
      set qhi = "$&q2"
      if $side = 1
        let half = $qlo/2
        set qlo = "$&half"
      end
      set side = 1
    end
  end
  let next = $pass + 1
  set pass = "$&next"
  destroy all
end
.endc
.end
"""


def parse_trials(log):
    """(fb stimulus delay in ps, offset in s, charge of the last cycle but
    one and of the last, in C) of each run-0 trial."""
    rows = []
    for line in log.splitlines():
        m = re.match(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if m:
            rows.append(tuple(float(x) for x in m.groups()))
    return rows


def zero_charge_offset(trials):
    """The offset of zero net charge a cycle: between the trial of the
    largest negative charge's offset and the one of the smallest positive
    charge's, linearly. The charge must rise with the offset (fb later gives
    up the longer pulse)."""
    rows = sorted((off, q) for _, off, _, q in trials if abs(off) < 1 and abs(q) < 1)
    if len(rows) < 2:
        raise sp.SimError(f"{len(rows)} usable trials in run 0")
    offs = np.array([r[0] for r in rows])
    qs = np.array([r[1] for r in rows])
    if np.any(np.diff(qs) < 0):
        raise sp.SimError("run 0: the net charge does not rise with the fb delay")
    neg = np.nonzero(qs < 0)[0]
    pos = np.nonzero(qs >= 0)[0]
    if not len(neg) or not len(pos):
        raise sp.SimError(f"run 0: the charge keeps its sign from {offs[0] * 1e12:+.0f} to "
                          f"{offs[-1] * 1e12:+.0f} ps")
    i, j = neg[-1], pos[0]
    return float(offs[i] - qs[i] * (offs[j] - offs[i]) / (qs[j] - qs[i]))


def run0(corner, v_lock, c_vctrl):
    """Run 0, vctrl loaded by the VCO's C(vctrl) at v_lock. Returns the
    static offset (fb - ref, s), the reference path's delay from the
    stimulus to the PFD pin and the trials."""
    folder = os.path.join(corner.dir, "run0")
    figures, log = run_deck(folder, "run0", deck_run0(corner, v_lock, c_vctrl), "run_0")
    trials = parse_trials(log)
    if len(trials) != REFINE + 3:
        raise sp.SimError(f"run 0 printed {len(trials)} trials, {REFINE + 3} expected")
    path = sp.need(figures, "ref_path_s")[0]
    if not 0 < path < TREF / 2:
        raise sp.SimError(f"run 0: reference path delay {path * 1e12:.0f} ps")
    return dict(static_offset_s=zero_charge_offset(trials), path_s=path, trials=trials)


# WHOLE LOOP: RUNS T AND B

def align(target, vdd):
    """Control lines run at the T_ALIGN pause of run A: fb's period and phase
    from its last two edges, the reference path's delay from the stimulus to
    the PFD pin, then the stimulus moved so that the first ref edge after the
    pause lands `target` before fb's (fb - ref = target), and the PFD
    enabled half a period ahead of it."""
    return f"""let vth = {vdd / 2:.4f}
let fa = -1
let fz = -1
let rs = -1
let rp = -1
meas tran fa when v({FB_PIN})=vth rise=1 from={T_ALIGN - 2.1 * TREF:.6g}
meas tran fz when v({FB_PIN})=vth rise=2 from={T_ALIGN - 2.1 * TREF:.6g}
meas tran rs when v(refs)=vth rise=last
meas tran rp when v({REF_PIN})=vth rise=last
let per = fz - fa
let k = ceil(({T_ALIGN + T_LEAD:.6e} - fz)/per)
let tfb = fz + k*per
let path = rp - rs
if path < 0
  let path = path + {TREF:.6e}
end
let tst = tfb - ({target:.6e}) - path
let dly = (tst - {TREF:.6e}*floor(tst/{TREF:.6e}))*1e9
let tcl = (tst - {TREF / 2:.6e})*1e9
alter vdly dc = $&dly
alter vtcl dc = $&tcl
echo "align_fb_period_s = $&per"
echo "align_path_s = $&path"
echo "align_first_fb_s = $&tfb"
echo "align_close_ns = $&tcl"
"""


def ref_stimulus(vdd):
    """The whole-loop decks' reference at refs: delay dly (ns), frequency
    offset frq (ppm), a step of STEP_B at stp (ns) and a move of derr (ns) at
    terr (ns), all from sources the control block moves."""
    return stimulus("refs", "refs", FREF, "1e-9*(V(dly) + V(derr)*(time*1e9 > V(terr) ? 1 : 0))", vdd,
                    step=(STEP_B, "stp"), freq_node="frq")


def loop_top(corner, title, code, v_preset, started=False):
    """The whole loop as olas_pll, its reference path and fb load, the ADC's
    clock load and the logic's levels; the control block starts with the
    tank's common mode from the operating point, so the .ic kick is a
    differential one. started=True holds the divider off until T_DIV and
    en_cp low until the control block places its edge (runs T and B);
    otherwise the loop stays open (the seed runs)."""
    vdd = corner.vdd
    ref = ref_stimulus(vdd)
    if started:
        enables = (f"Ven_div en_div 0 pwl(0 0 {T_DIV:.4g} 0 {T_DIV + 0.1e-9:.4g} {{vdd}})\n"
                   "* en_cp: 100 ps edge at tcl (ns), placed at the pause\n"
                   "Vtcl tcl 0 1e6\n"
                   f"Ben_cp en_cp 0 V = {vdd:.4f}*min(1, max(0, (time*1e9 - V(tcl))/0.1))\n")
    else:
        enables = "Ven_div en_div 0 {vdd}\nVen_cp en_cp 0 0\n"
    return f"""* Olas loop bench: {title}
{corner.includes()}{kit_cells(corner, ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__a22o_1"))}.include {sp.level("vco")}
.include {sp.level("divider")}
.include {sp.level("pll")}
.param vtp = {vdd:.4f} vtn = {vdd:.4f} vpre = {v_preset:.5f}
.param pdly = -6 pfrq = 0 pstp = 1e6
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
{levels(vdd, code)}Ven_bias en_bias 0 {{vdd}}
Ven_vco en_vco 0 {{vdd}}
Ven_buf en_buf 0 {{vdd}}
Vhold hold 0 0
Vvint_c vint_c 0 {{vdd}}
{enables}* reference stimulus: delay dly (ns), frequency offset frq (ppm), step
* time stp (ns), and a move of derr (ns) at terr (ns), set by the control block
Vdly dly 0 {{pdly}}
Vfrq frq 0 {{pfrq}}
Vstp stp 0 {{pstp}}
Vderr derr 0 0
Vterr terr 0 1e6
{ref_path(ref)}
xpll {REF_PIN} {FB_PIN} clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0
+ en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd 0 olas_pll
{fb_load(corner)}{sp.adc_pins()}* preset: vctrl and C1 at vpre, the PFD's flops in reset at the operating
* point as en_cp low holds them; the tank KICK V each side off its operating
* point (an .ic on the tank alone, not a current into it)
.ic v(vctrl)={{vpre}} v({C1_NODE})={{vpre}} v({PFD_RESET[0]})=0 v({PFD_RESET[1]})=0
.ic v({TANK[0]})={{vtp + {KICK}}} v({TANK[1]})={{vtn - {KICK}}}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
op
let vcp = v({TANK[0]})
let vcn = v({TANK[1]})
alterparam vtp = $&vcp
alterparam vtn = $&vcn
echo "tank_cm_p_v = $&vcp"
echo "tank_cm_n_v = $&vcn"
"""


def deck_seed(corner, code, v_preset):
    return loop_top(corner, "run T's preset, open loop at the preset vctrl", code, v_preset) + f"""reset
save {TANK[0]} {TANK[1]} vctrl
tran {STEP_T:g} {SEED_SPAN[1]:.6g} {SEED_SPAN[0]:.6g} {STEP_T:g}
wrdata run_s.txt {TANK[0]} {TANK[1]} vctrl
.endc
.end
"""


def tank_frequency(waves, t_from=SEED_SPAN[0]):
    """The tank's mean frequency after t_from, which must have settled
    (its two halves within blocks.F_POINT_TOL)."""
    t = waves["time"]
    return blocks.settled_read(t, waves[TANK[0]] - waves[TANK[1]], t_from, t[-1])


def seed_vctrl(v_first, f_first, v_second, f_second, f_target=F_TARGET):
    """vctrl of f_target on the secant through two measured points."""
    slope = (f_second - f_first) / (v_second - v_first)
    if not slope > 0:
        raise sp.SimError(f"the whole deck's VCO does not rise with vctrl: {f_first / 1e6:.2f} MHz at "
                          f"{v_first:.4f} V, {f_second / 1e6:.2f} MHz at {v_second:.4f} V")
    return v_second + (f_target - f_second) / slope, slope


def run_seed(corner, code, v_preset, kvco):
    """Run T's preset vctrl from two open-loop runs of its own deck."""
    points = []
    v = v_preset
    for k in (1, 2):
        folder = os.path.join(corner.dir, f"run_s{k}")
        run_deck(folder, "run_s", deck_seed(corner, code, v), "run_t_seed")
        f = tank_frequency(read_waves(os.path.join(folder, "run_s.txt")))
        points.append((v, f))
        step = (F_TARGET - f) / kvco
        v = v + np.copysign(max(abs(step), SEED_LEAST), step)
    (v1, f1), (v2, f2) = points
    v_seed, slope = seed_vctrl(v1, f1, v2, f2)
    return dict(v_seed=v_seed, f_preset=f1, v_second=v2, f_second=f2, kvco=slope)


def first_pair(vdd, target, path, follow=False, pre=PRE_B, error=0.0, settled=0):
    """Control lines at the pause of runs T and B, T_STOP after the divider
    starts. fb's first edge, and its period from its second to its fourth
    edge, give a later fb edge; the reference stimulus is delayed so that its
    first edge reaches the PFD pin `target` ahead of that edge (fb - ref =
    target, `path` from the stimulus to the pin), and en_cp rises T_EN after
    the fb edge before it. The reference runs at FREF, or with follow=True
    at fb's own period with a step of STEP_B after `pre` cycles. With
    `error`, the reference moves that much earlier (fb - ref grows by it)
    after `settled` cycles. The pause
    is the deck's first stop, `stop when time > T_DIV + T_STOP` (with `=` a
    run whose time points miss that instant never pauses), and its last
    line deletes that stop, which would otherwise hold at every later
    point."""
    lines = f"""let vth = {vdd / 2:.4f}
let f1 = -1
let fa = -1
let fz = -1
meas tran f1 when v({FB_PIN})=vth rise=1 from={T_DIV:.6g}
meas tran fa when v({FB_PIN})=vth rise=2 from={T_DIV:.6g}
meas tran fz when v({FB_PIN})=vth rise=4 from={T_DIV:.6g}
let per = (fz - fa)/2
let k = ceil(({T_DIV + T_STOP + 0.1e-9 - T_EN:.6e} + per - fz)/per)
let tfb = fz + k*per
let tst = tfb - ({target:.6e}) - ({path:.6e})
let tcl = (tfb - per + {T_EN:.6e})*1e9
"""
    if follow:
        lines += f"""let frq = ({TREF:.6e}/per - 1)*1e6
let dly = (tst - per)*1e9
let tstp = (tst + {pre - 1 + 0.6}*per)*1e9
alter vfrq dc = $&frq
alter vstp dc = $&tstp
echo "ref_ppm = $&frq"
echo "step_at_ns = $&tstp"
"""
    else:
        lines += f"let dly = (tst - {TREF:.6e})*1e9\n"
    if error:
        lines += f"""let terr = (tst + {settled - 1 + 0.6}*{'per' if follow else f'{TREF:.6e}'})*1e9
alter vderr dc = {-error * 1e9:.6e}
alter vterr dc = $&terr
echo "error_at_ns = $&terr"
"""
    return lines + """alter vdly dc = $&dly
alter vtcl dc = $&tcl
echo "first_fb_s = $&f1"
echo "fb_period_s = $&per"
echo "pair_fb_s = $&tfb"
echo "en_cp_ns = $&tcl"
delete 1
"""


def pair_end(cycles):
    """Latest end of a run whose first pair comes at most two fb periods
    after the pause, `cycles` reference periods and half a period after it."""
    return T_DIV + T_STOP + 0.1e-9 - T_EN + (2 * (1 + PER_SLACK) + cycles + 0.5) * TREF


def placed(figures, run):
    """fb's first edge, its period and the fb edge of the first pair, as the
    pause printed them."""
    t1, period, t_pair, t_en = sp.need(figures, "first_fb_s", "fb_period_s", "pair_fb_s", "en_cp_ns")
    if not T_DIV < t1 < T_DIV + T_STOP:
        raise sp.SimError(f"{run}: no fb edge within {T_STOP * 1e9:.0f} ns of the divider's start")
    if not abs(period / TREF - 1) < PER_SLACK:
        raise sp.SimError(f"{run}: fb's period {period * 1e9:.4f} ns, more than {PER_SLACK:.1%} off TREF")
    if not T_DIV + T_STOP < t_en * 1e-9 < t_pair:
        raise sp.SimError(f"{run}: en_cp at {t_en:.2f} ns, outside the pause and the first pair "
                          f"({t_pair * 1e9:.2f} ns)")
    return t1, period, t_pair


def check_first_pair(offsets, target, run, tol=PLACE_TOL):
    """Fails when the first pair of a closed run is not where the run placed
    it (fb - ref = target within tol)."""
    if not len(offsets):
        raise sp.SimError(f"{run}: no ref and fb pair after the loop closed")
    if not abs(offsets[0] - target) <= tol:
        raise sp.SimError(f"{run}: first pair at {offsets[0] * 1e12:+.1f} ps where it was placed at "
                          f"{target * 1e12:+.1f} ps")


def deck_run_t(corner, code, v_preset, offset, path, cycles=CYCLES_T, settled=SETTLED_T):
    """Run T, one transient from the operating point with en_cp low (the PFD
    idle, the pump's units running into its dump). At the pause the
    reference's first edge is placed `offset` ahead of a later fb edge, at
    exactly FREF, and en_cp rises in the cycle before it. After `settled`
    cycles in lock the reference moves PHASE_ERROR_T earlier, and `cycles`
    follow. The divider's start falls on one tank cycle or the next after
    en_div, and two transients (one to time fb, one to close the loop) fell
    on different ones when the pump's state or the tank's load differed."""
    vdd = corner.vdd
    return loop_top(corner, "run T, whole transistor loop from the seeded vctrl, reference moved after lock",
                    code, v_preset, started=True) + f"""alterparam pdly = 1e6
reset
stop when time > {T_DIV + T_STOP:.6g}
save {REF_PIN} {FB_PIN} refs vctrl
tran {STEP_T:g} {pair_end(cycles + settled):.6g} 0 {STEP_T:g}
{first_pair(vdd, offset, path, error=PHASE_ERROR_T, settled=settled)}resume
wrdata run_t.txt {REF_PIN} {FB_PIN} vctrl
.endc
.end
"""


def deck_run_b(corner, code, v_preset, offset, path):
    """Run B, one transient as run T: the reference's first edge is placed
    `offset` ahead of a later fb edge, at fb's own frequency as timed before
    the pause, with the step after PRE_B cycles and POST_B cycles after it."""
    vdd = corner.vdd
    probes = " ".join(PROBE.format(b) for b in BLOCKS)
    return loop_top(corner, "run B, whole transistor loop started in lock, reference step",
                    code, v_preset, started=True) + f"""alterparam pdly = 1e6
reset
stop when time > {T_DIV + T_STOP:.6g}
save {REF_PIN} {FB_PIN} refs vctrl {TANK[0]} {TANK[1]} {probes}
tran {STEP_T:g} {pair_end((PRE_B + POST_B) * (1 + PER_SLACK)) + STEP_B:.6g} 0 {STEP_T:g}
{first_pair(vdd, offset, path, follow=True)}resume
wrdata run_b.txt {REF_PIN} {FB_PIN} vctrl {TANK[0]} {TANK[1]} {probes}
.endc
.end
"""


# RESULTS OF A RUN

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by name."""
    if not os.path.exists(path):
        raise sp.SimError(f"missing waveform file {path}")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise sp.SimError(f"{path}: unreadable data ({err})")
    if not names or data.shape[0] < 2 or data.shape[1] != len(names):
        raise sp.SimError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def closed_offsets(waves, vdd, t_close):
    """Edge times at the PFD's pins and their pairs after the loop closed."""
    t = waves["time"]
    refs = rising_edges(t, waves[REF_PIN], vdd / 2)
    fbs = rising_edges(t, waves[FB_PIN], vdd / 2)
    ref, offsets = pair_offsets(refs, fbs, t_close)
    return ref, offsets, fbs


def write_offsets(path, ref, offsets, title):
    with open(path, "w") as f:
        f.write(f"# {title}: ref edge time (s), fb minus ref (s)\n")
        for tr, x in zip(ref, offsets):
            f.write(f"{tr:.9e},{x:.6e}\n")


def run_t(corner, code, v_seed, offset, path, cycles=CYCLES_T, settled=SETTLED_T):
    """Run T. Returns the closed loop's ref edge times and offsets from its
    phase error on, and `cycles` after it, the offsets in lock before it and
    fb's first edge."""
    folder = os.path.join(corner.dir, "run_t")
    figures, _ = run_deck(folder, "run_t", deck_run_t(corner, code, v_seed, offset, path, cycles, settled),
                          "run_t", stops=1)
    t1, _, t_pair = placed(figures, "run T")
    waves = read_waves(os.path.join(folder, "run_t.txt"))
    ref, offsets, _ = closed_offsets(waves, corner.vdd, t_pair - TREF / 2)
    write_offsets(os.path.join(corner.dir, "offsets_run_t.csv"), ref, offsets,
                  f"loop bench, run T, {corner.name}")
    if len(offsets) < settled + cycles + 1:
        raise sp.SimError(f"run T: {len(offsets)} pairs, {settled} in lock, the error and {cycles} after it "
                          "asked for")
    check_first_pair(offsets, offset, "run T")
    check_first_pair(offsets[settled:] - offsets[settled - 1], PHASE_ERROR_T, "run T's phase error")
    return dict(ref=ref[settled:settled + cycles + 1], offsets=offsets[settled:settled + cycles + 1],
                before=offsets[:settled], first_fb=t1, pause=figures)


def run_b(corner, code, v_preset, offset, path):
    """Run B. Returns the closed loop's ref edge times and offsets, the count
    of fb periods that are not N_DIV tank periods, the reference step as the
    run made it, the power of each block over the cycles before the step,
    and the figures printed at the pause."""
    folder = os.path.join(corner.dir, "run_b")
    figures, _ = run_deck(folder, "run_b", deck_run_b(corner, code, v_preset, offset, path), "run_b",
                          stops=1)
    t1, period, t_pair = placed(figures, "run B")
    waves = read_waves(os.path.join(folder, "run_b.txt"))
    t = waves["time"]
    ref, offsets, fbs = closed_offsets(waves, corner.vdd, t_pair - TREF / 2)
    write_offsets(os.path.join(corner.dir, "offsets_run_b.csv"), ref, offsets,
                  f"loop bench, run B, {corner.name}")
    check_first_pair(offsets, offset, "run B")
    k_step, step = find_step(ref, tref=period)
    if len(offsets) - k_step < POST_B:
        raise sp.SimError(f"run B: {len(offsets) - k_step} cycles from the step on, {POST_B} asked for")
    tank = rising_edges(t, waves[TANK[0]] - waves[TANK[1]], 0.0)
    count_err, counts = count_errors(tank, fbs[fbs >= t1 - 1e-12])
    power = block_power(t, waves, corner.vdd, ref[0], ref[k_step])
    return dict(ref=ref, offsets=offsets, k_step=k_step, step=step, period=period,
                count_err=count_err, counts=counts, power=power, pause=figures)


# RUN A: BEHAVIOURAL VCO AND DIVIDER, TRANSISTOR BIAS, PFD, PUMP, FILTER

def deck_run_a(corner, fit, offset, cycles=CYCLES_A, error=PHASE_ERROR_T):
    """fit: v_lock, k1, k2 (the preset code's f(vctrl) about v_lock), c_vctrl,
    t_div. The pump is on from the operating point and the PFD is enabled
    at the pause, half a period ahead of the first pair, which lands
    `offset` + `error` (offset: run A's own run 0)."""
    vdd = corner.vdd
    t_end = T_ALIGN + T_LEAD + 1e-9 + cycles * TREF
    ref = stimulus("refs", "refs", FREF, "1e-9*V(dly)", vdd, edge=EDGE_RUN_A)
    behavioural = os.path.join(sp.ROOT, "benches", "behavioural.spice")
    return f"""* Olas loop bench: run A, behavioural VCO and divider fitted at this corner
{corner.includes()}{kit_cells(corner, ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__a22o_1"))}.include {behavioural}
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
{levels(vdd, 0)}Ven en 0 {{vdd}}
Vhold hold 0 0
Vvint_c vint_c 0 {{vdd}}
Ven_cp en_cp 0 {{vdd}}
* PFD enable, 100 ps edge at tcl (ns), placed at the pause
Vtcl tcl 0 1e6
Ben_pfd en_pfd 0 V = {vdd:.4f}*min(1, max(0, (time*1e9 - V(tcl))/0.1))
Vdly dly 0 -6
{ref_path(ref)}
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
{bias_loads()}Xvd vctrl en {FB_PIN} 0 vdd 0 olas_vcodiv_bhv f0={F_TARGET:.6e} fnom={F_TARGET:.6e}
+ vfit={fit["v_lock"]:.5f} k1={fit["k1"]:.5e} k2={fit["k2"]:.5e} tdiv={fit["t_div"]:.4e}
+ cvctrl={fit["c_vctrl"]:.4e} n={N_DIV} edge={EDGE_RUN_A}
Xpfd {REF_PIN} {FB_PIN} up upb dn dnb en_pfd vdd 0 olas_pfd
Xcp up upb dn dnb vctrl c1 vmid hold icp3 icp2 icp1 icp0 en_cp iref vdd 0 olas_cp
Xlpf vctrl c1 0 olas_lpf
{fb_load(corner)}.ic v(vctrl)={fit["v_lock"]:.5f} v(c1)={fit["v_lock"]:.5f}
.option method=trap {TOL_A}
.control
set wr_singlescale
set wr_vecnames
save {REF_PIN} {FB_PIN} refs vctrl
stop when time = {T_ALIGN:.6g}
tran {STEP_A:g} {t_end:.6g} 0 {STEP_A:g}
{align(offset + error, vdd)}resume
wrdata run_a.txt {REF_PIN} {FB_PIN} vctrl
.endc
.end
"""


def run_a(corner, fit, offset, cycles=CYCLES_A, error=PHASE_ERROR_T):
    folder = os.path.join(corner.dir, "run_a")
    figures, _ = run_deck(folder, "run_a", deck_run_a(corner, fit, offset, cycles, error), "run_a", stops=1)
    t_close = sp.need(figures, "align_close_ns")[0] * 1e-9
    waves = read_waves(os.path.join(folder, "run_a.txt"))
    ref, offsets, _ = closed_offsets(waves, corner.vdd, t_close)
    write_offsets(os.path.join(corner.dir, "offsets_run_a.csv"), ref, offsets,
                  f"loop bench, run A, {corner.name}")
    check_first_pair(offsets, offset + error, "run A")
    return dict(ref=ref, offsets=offsets, waves=waves, t_close=t_close, align=figures, error=error)


def deck_run0_a(corner, fit, cycles=CYCLES_0):
    """Run A's own run 0: run A's deck with the loop opened. C1's node is
    held at the lock vctrl, the behavioural VCO runs at exactly N x FREF
    (k1 = k2 = 0, its vctrl load kept), and a DC source moves fb. The
    charge a cycle is the pump's at both its pins, out and c1, because in
    run A both land on the filter. The search is run 0's."""
    vdd = corner.vdd
    t_end = cycles * TREF + 4e-9
    t_k = 2e-9 + (cycles - 1) * TREF
    t_on = 2e-9 + 1.5 * TREF
    ref = stimulus("refs", "refs", FREF, "-6e-9", vdd, edge=EDGE_RUN_A)
    behavioural = os.path.join(sp.ROOT, "benches", "behavioural.spice")
    search = zero_charge_search(vdd, t_end, t_k, STEP_A, "vdfb",
                                (("qo", "vcps"), ("qc", "vcpc")))
    return f"""* Olas loop bench: run A's run 0, its deck opened at C1, zero net charge a cycle
{corner.includes()}{kit_cells(corner, ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__a22o_1"))}.include {behavioural}
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
{levels(vdd, 0)}Ven en 0 {{vdd}}
Vhold hold 0 0
Vvint_c vint_c 0 {{vdd}}
Ven_cp en_cp 0 {{vdd}}
Ven_pfd en_pfd 0 pwl(0 0 {t_on:.4g} 0 {t_on + 0.1e-9:.4g} {{vdd}})
{ref_path(ref)}
Xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
* FB: run A's behavioural VCO and divider at exactly N x FREF, moved by dfb (ps)
Vdfb dfb 0 0
{bias_loads()}Xvd vctrl en {FB_PIN} dfb vdd 0 olas_vcodiv_bhv f0={F_TARGET:.6e} fnom={F_TARGET:.6e}
+ vfit={fit["v_lock"]:.5f} k1=0 k2=0 tdiv={fit["t_div"]:.4e}
+ cvctrl={fit["c_vctrl"]:.4e} n={N_DIV} edge={EDGE_RUN_A}
* PFD, pump and filter; C1's node held at the lock vctrl, the pump's charge
* counted at its out (Vcps) and c1 (Vcpc) pins
Xpfd {REF_PIN} {FB_PIN} up upb dn dnb en_pfd vdd 0 olas_pfd
Xcp up upb dn dnb cpo cpc vmid hold icp3 icp2 icp1 icp0 en_cp iref vdd 0 olas_cp
Vcps cpo vctrl 0
Vcpc cpc c1 0
Xlpf vctrl c1 0 olas_lpf
Vc1 c1 0 {fit["v_lock"]:.5f}
{fb_load(corner)}.option method=trap {TOL_A}
{search}.end
"""


def zero_charge_search(vdd, t_end, t_k, step, source, charges, cycles=CYCLES_0):
    """Run 0's control block: a probe trial, the bracket of +-BRACKET about
    the probe's offset, then REFINE false-position steps (Illinois) on the
    last cycle's net charge, which is the sum of the `charges`
    ((name, zero-volt source), ...). `source` moves fb by its volts in ps.
    Each trial prints its delay, offset and the last two cycles' charge
    ("trial ...") and each source's charge in the last cycle ("charges ...")."""
    meas = "".join(f"  let {q}1 = 1\n  let {q}2 = 1\n"
                   f"  meas tran {q}1 integ i({v}) from={t_end - 2 * TREF:.6g} to={t_end - TREF:.6g}\n"
                   f"  meas tran {q}2 integ i({v}) from={t_end - TREF:.6g} to={t_end:.6g}\n"
                   for q, v in charges)
    q1 = " + ".join(f"{q}1" for q, _ in charges)
    q2 = " + ".join(f"{q}2" for q, _ in charges)
    each = " ".join(f"$&{q}2" for q, _ in charges)
    return f""".control
let vth = {vdd / 2:.4f}
set pass = 0
set dlo = 0
set dhi = 0
set side = 0
while $pass < {REFINE + 3}
  let dm = 0
  if $pass = 1
    let dm = $dlo
  end
  if $pass = 2
    let dm = $dhi
  end
  if $pass > 2
    let dm = $dlo - $qlo*($dhi - $dlo)/($qhi - $qlo)
  end
  alter {source} dc = $&dm
  tran {step:g} {t_end:.6g} 0 {step:g}
  let off = 1
  meas tran off trig v({REF_PIN}) val=vth rise={cycles} targ v({FB_PIN}) val=vth rise=1 td={t_k - TREF / 2:.6g}
{meas}  let q1 = {q1}
  let q2 = {q2}
  echo "trial $&dm $&off $&q1 $&q2"
  echo "charges $&dm {each}"
  if $pass = 0
    let path = -1
    meas tran path trig v(refs) val=vth rise={cycles} targ v({REF_PIN}) val=vth rise={cycles}
    echo "ref_path_s = $&path"
    let s0 = (-{BRACKET:.4e} - off) - {TREF:.6e}*floor((-{BRACKET:.4e} - off)/{TREF:.6e})
    let lo = s0*1e12
    let hi = (s0 + {2 * BRACKET:.4e})*1e12
    set dlo = "$&lo"
    set dhi = "$&hi"
  end
  if $pass = 1
    set qlo = "$&q2"
  end
  if $pass = 2
    set qhi = "$&q2"
  end
  if $pass > 2
    if q2 < 0
      set dlo = "$&dm"
      set qlo = "$&q2"
      if $side = -1
        let half = $qhi/2
        set qhi = "$&half"
      end
      set side = -1
    else
      set dhi = "$&dm"
      set qhi = "$&q2"
      if $side = 1
        let half = $qlo/2
        set qlo = "$&half"
      end
      set side = 1
    end
  end
  let next = $pass + 1
  set pass = "$&next"
  destroy all
end
.endc
"""


def parse_charges(log, count):
    """Each trial's last-cycle charge at each counted pin: (delay in ps,
    charge, ...) rows, `count` charges a row."""
    rows = []
    for line in log.splitlines():
        if line.startswith("charges"):
            parts = line.split()
            try:
                values = tuple(float(x) for x in parts[1:])
            except ValueError:
                values = ()
            if len(values) != count + 1:
                raise sp.SimError(f"unreadable charge line: {line.strip()}")
            rows.append(values)
    return rows


def run0_a(corner, fit):
    """Run A's own run 0. Returns the static offset (fb - ref, s), the
    reference path's delay, the trials, and the pump's c1 pin's share of
    the last cycle's charge in the trial nearest zero offset from it."""
    folder = os.path.join(corner.dir, "run0_a")
    figures, log = run_deck(folder, "run0_a", deck_run0_a(corner, fit), "run_0_a")
    trials = parse_trials(log)
    charges = parse_charges(log, 2)
    if len(trials) != REFINE + 3 or len(charges) != len(trials):
        raise sp.SimError(f"run A's run 0 printed {len(trials)} trials and {len(charges)} charge lines, "
                          f"{REFINE + 3} of each expected")
    path = sp.need(figures, "ref_path_s")[0]
    if not 0 < path < TREF / 2:
        raise sp.SimError(f"run A's run 0: reference path delay {path * 1e12:.0f} ps")
    offset = zero_charge_offset(trials)
    nearest = min(range(len(trials)), key=lambda k: abs(trials[k][1] - offset))
    return dict(static_offset_s=offset, path_s=path, trials=trials,
                c1_charge_c=charges[nearest][2], out_charge_c=charges[nearest][1])


# THE BLOCKS AT THIS CORNER (model bench's measurements)

def preset(corner):
    """The preset as the logic leaves it: the band search on the code table
    at vmid, then the chosen code's f(vctrl) fitted from three VCO points.
    The points take run T's step, so that they and the whole deck differ
    by the circuit alone (10 ps reads 0.25 % below 5 ps at tt)."""
    vmid = corner.vdd / 2
    table = blocks.code_table(corner, os.path.join(corner.dir, "codes"))
    params = olas_model.rtl_params()

    def count(code, window):
        return olas_model.window_count(olas_model.vco_frequency(table, code, vmid), FREF, window, N_DIV)

    code, fail = olas_model.band_search(count, params)
    if fail:
        raise sp.SimError(f"band search: no code brackets {F_TARGET / 1e6:.0f} MHz")
    points = blocks.vco_points(corner, os.path.join(corner.dir, "points"), code,
                               [vmid + dv for dv in VC_POINTS], step=STEP_T)
    fit = fit_points(points)
    if not 0.4 <= fit["v_lock"] <= corner.vdd - 0.4:
        raise sp.SimError(f"code {code} locks at {fit['v_lock']:.3f} V, outside the vctrl window")
    return dict(code=code, f_vmid=olas_model.vco_frequency(table, code, vmid), **fit)


def loop_params(pre, pump, divider, fref=FREF):
    """The model's parameters at this corner, from the blocks' measurements;
    the pump's gain is its charge per unit phase, not its DC current."""
    return dict(icp=pump["icp_phase_a"], r=pump["r_ohm"], c1=pump["c1_f"],
                c2=pump["c2_f"] + pre["c_vctrl"], kvco=pre["k1"], n=N_DIV, fref=fref,
                t_div=divider["delay_s"])


# THE BENCH

class Lane(threading.Thread):
    """Steps run one after the other in a thread of their own, each result
    stored under its name as soon as it is there; a step that fails is kept
    for the report, and the steps that need its result fail in turn."""

    def __init__(self, steps, results, errors, waits=None):
        super().__init__()
        self.steps, self.results, self.errors, self.waits = steps, results, errors, waits

    def run(self):
        for name, step in self.steps:
            try:
                self.results[name] = step()
            except (sp.SimError, ValueError, OSError) as err:
                self.errors.append(f"{name}: {err}")
            except KeyError as err:
                self.errors.append(f"{name}: no result from {err}")
            finally:
                if self.waits is not None:
                    self.waits.event(name).set()


def run_lanes(lanes, parallel, results, errors, waits=None):
    threads = [Lane(steps, results, errors, waits) for steps in lanes if steps]
    if parallel:
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    else:
        for t in threads:
            t.run()


def closed_loop_figures(run, tail, key, offset0=None, against_run0=True):
    """Lock figures of a closed-loop run (T or A), named after it. The lock
    error is printed against run 0's static offset and against the run's
    own final stretch; the settling time is taken against run 0's when
    against_run0 is set, else against the run's own."""
    offsets = run["offsets"]
    final, left = final_stretch(offsets, tail)
    out = {f"lock_err_run_{key}_vs_own_ps": lock_error(offsets, final) * 1e12,
           f"final_run_{key}_own_ps": final * 1e12,
           f"left_run_{key}_ps": left * 1e12,
           f"tail_run_{key}_cycles": tail,
           f"cycles_run_{key}": len(offsets)}
    if offset0 is not None:
        out[f"lock_err_run_{key}_vs_run0_ps"] = lock_error(offsets, offset0) * 1e12
        out[f"final_vs_run0_run_{key}_ps"] = (final - offset0) * 1e12
    if against_run0 and offset0 is None:
        raise sp.SimError("no static offset from run 0 to judge the run by")
    settled = offset0 if against_run0 else final
    settle = settle_time(run["ref"], offsets, settled)
    out[f"in_band_run_{key}"] = int(settle is not None)
    if settle is not None:
        out[f"settle_run_{key}_us"] = settle * 1e6
    return out


def run_t_name(cycles, error=PHASE_ERROR_T):
    """What run T is, as the name of the figure printed beside its lock
    error: the whole transistor loop at tt from the seeded (calibrated)
    vctrl, started `error` beyond run 0's offset and cut `cycles` after the
    first pair."""
    return f"lock_run_t_calibrated_{error * 1e12:.0f}ps_{cycles}cycles"


class Waits:
    """Results that a step of one lane needs from another: need() blocks
    until the named step has ended, then returns its result."""

    def __init__(self, results, parallel):
        self.results, self.parallel = results, parallel
        self.done = {}

    def event(self, name):
        return self.done.setdefault(name, threading.Event())

    def need(self, name):
        if self.parallel:
            self.event(name).wait()
        elif not self.event(name).is_set():
            raise sp.SimError(f"{name} has not run before the step that needs it")
        return self.results[name]


def body(corner):
    parallel = sp.workers() >= 2
    do_a = corner.name != "tt"
    figures, errors, got = {}, [], {}
    waits = Waits(got, parallel)

    # preset: code table, band search, the code's f(vctrl)
    try:
        pre = preset(corner)
    except (sp.SimError, ValueError, OSError) as err:
        report_cpu({})
        raise sp.SimError(f"preset: {err}")
    figures.update(preset_code=pre["code"], vctrl_lock_v=pre["v_lock"],
                   kvco_mhz_per_v=pre["k1"] / 1e6, c_vctrl_pf=pre["c_vctrl"] * 1e12,
                   f_vmid_mhz=pre["f_vmid"] / 1e6)

    # settling run (T at tt, A elsewhere) in one lane, started first; run 0,
    # the blocks and run B in the other
    def run0_result():
        return waits.need("run0")

    whole = [("seed", lambda: run_seed(corner, pre["code"], pre["v_lock"], pre["k1"])),
             ("runt", lambda: run_t(corner, pre["code"], got["seed"]["v_seed"],
                                    run0_result()["static_offset_s"], run0_result()["path_s"]))]
    # run A: placed from and judged against its own run 0; OLAS_RUN_A_ERROR_PS
    # moves its first pair for a development run, which then prints no
    # lock_err_ps
    error_a = float(os.environ.get("OLAS_RUN_A_ERROR_PS", PHASE_ERROR_T * 1e12)) * 1e-12
    if do_a:
        settling = [("divider", lambda: blocks.divider_delay(corner, os.path.join(corner.dir, "divider"))),
                    ("run0a", lambda: run0_a(corner, dict(pre, t_div=got["divider"]["delay_s"]))),
                    ("runa", lambda: run_a(corner, dict(pre, t_div=got["divider"]["delay_s"]),
                                           got["run0a"]["static_offset_s"], error=error_a))]
        # make loop: the whole transistor loop at ss and ff as well, after run A
        if os.environ.get("OLAS_LOOP_FULL", "") == "1":
            settling += whole
    else:
        settling = whole
    side = [("run0", lambda: run0(corner, pre["v_lock"], pre["c_vctrl"])),
            ("pump", lambda: blocks.pump(corner, os.path.join(corner.dir, "pump"), pre["v_lock"], pre["c_vctrl"]))]
    if not do_a:
        side.append(("divider", lambda: blocks.divider_delay(corner, os.path.join(corner.dir, "divider"))))
    side.append(("runb", lambda: run_b(corner, pre["code"], pre["v_lock"], got["run0"]["static_offset_s"],
                                       got["run0"]["path_s"])))
    # one worker: run 0 first, so that the settling run starts as soon as its
    # inputs are there
    lanes = [settling, side] if parallel else [side[:1], settling, side[1:]]
    run_lanes(lanes, parallel, got, errors, waits)

    # blocks and the model's parameters
    params = None
    if "pump" in got and "divider" in got:
        pump, div = got["pump"], got["divider"]
        fref_b = 1 / got["runb"]["period"] if "runb" in got else FREF
        params = loop_params(pre, pump, div, fref_b)
        figures.update(icp_ua=params["icp"] * 1e6, icp_dc_ua=0.5e6 * (pump["icp_up_a"] + pump["icp_dn_a"]),
                       icp_up_ua=pump["icp_up_a"] * 1e6,
                       icp_dn_ua=pump["icp_dn_a"] * 1e6, r_kohm=params["r"] / 1e3,
                       c1_pf=params["c1"] * 1e12, c2_pf=pump["c2_f"] * 1e12,
                       t_div_ps=params["t_div"] * 1e12, divider_ratio=div["ratio"])
    if "seed" in got:
        seed = got["seed"]
        kvco_blocks = pre["k1"] + pre["k2"] * (seed["v_second"] - pre["v_lock"])
        figures.update(vctrl_seed_v=seed["v_seed"], f_preset_whole_mhz=seed["f_preset"] / 1e6,
                       vctrl_second_v=seed["v_second"], f_second_whole_mhz=seed["f_second"] / 1e6,
                       kvco_whole_mhz_per_v=seed["kvco"] / 1e6,
                       kvco_blocks_secant_mhz_per_v=kvco_blocks / 1e6,
                       f_gap_whole_pct=100 * (seed["f_preset"] / F_TARGET - 1),
                       kvco_gap_whole_pct=100 * (seed["kvco"] / kvco_blocks - 1))
    offset0 = None
    if "run0" in got:
        offset0 = got["run0"]["static_offset_s"]
        figures.update(static_offset_ps=offset0 * 1e12, ref_path_ps=got["run0"]["path_s"] * 1e12)

    # run A's own run 0: its behavioural fb edge is not the one run 0 times
    offset0_a = None
    if "run0a" in got:
        r0a = got["run0a"]
        offset0_a = r0a["static_offset_s"]
        figures.update(static_offset_run_a_ps=offset0_a * 1e12,
                       c1_pin_run0_a_na=r0a["c1_charge_c"] * FREF * 1e9,
                       out_pin_run0_a_na=r0a["out_charge_c"] * FREF * 1e9,
                       phase_error_run_a_ps=error_a * 1e12)
    if "run_0_a" in CPU:
        figures["cpu_s_run_0_a"] = CPU["run_0_a"]

    # lock: run T against run 0's static offset (the loop started in lock),
    # run A against its own run 0's
    settled0 = {"t": offset0, "a": offset0_a}
    for name, key in (("runt", "t"), ("runa", "a")):
        if name not in got:
            continue
        if params is None:
            errors.append(f"run {key.upper()}: no model parameters for the loop's slowest mode")
            continue
        try:
            figures.update(closed_loop_figures(got[name], tail_cycles(dict(params, fref=FREF)), key,
                                               settled0[key]))
        except sp.SimError as err:
            errors.append(f"run {key.upper()}: {err}")
    if "runt" in got:
        before = got["runt"]["before"]
        figures.update(cycles_in_lock_run_t=len(before), lock_before_run_t_ps=float(np.mean(before)) * 1e12,
                       lock_before_spread_run_t_ps=float(np.ptp(before)) * 1e12)
    if "lock_err_run_t_vs_run0_ps" in figures:
        figures.update(lock_err_ps=figures["lock_err_run_t_vs_run0_ps"])
        figures[run_t_name(figures["cycles_run_t"] - 1)] = 1
        if "settle_run_t_us" in figures:
            figures["settle_us"] = figures["settle_run_t_us"]
    elif "lock_err_run_a_vs_run0_ps" in figures and error_a == PHASE_ERROR_T:
        figures.update(lock_err_ps=figures["lock_err_run_a_vs_run0_ps"], lock_run_behavioural=1)
        if "settle_run_a_us" in figures:
            figures["settle_us"] = figures["settle_run_a_us"]

    # run B: count, the step against the model, power
    if "runb" in got:
        b = got["runb"]
        before = b["offsets"][:b["k_step"]]
        figures.update(count_err=b["count_err"], fb_periods_counted=len(b["counts"]),
                       step_run_b_ps=b["step"] * 1e12,
                       pre_step_offset_ps=float(np.mean(before)) * 1e12,
                       pre_step_spread_ps=float(np.ptp(before)) * 1e12,
                       ref_ppm_run_b=sp.need(b["pause"], "ref_ppm")[0])
        if params is not None:
            try:
                figures["step_gap_pct"] = step_gap(b["offsets"], b["k_step"], b["step"], params)
                figures.update(step_figures(b["offsets"], b["k_step"], b["step"], params))
            except (sp.SimError, ValueError) as err:
                errors.append(f"run B: {err}")
        figures["power_mw"] = sum(b["power"].values()) * 1e3
        figures.update({f"p_{k}_mw": v * 1e3 for k, v in b["power"].items()})

    report_cpu(figures)
    if errors:
        raise sp.SimError("; ".join(errors))


def report_cpu(figures):
    """Print the figures with the CPU seconds of every run and the bench's
    own, its ngspice children included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_children = children.ru_utime + children.ru_stime
    mine = sum(CPU.values())
    out = dict(figures)
    for label in ("run_0", "run_t_seed", "run_t", "run_a", "run_b"):
        if label in CPU:
            out[f"cpu_s_{label}"] = CPU[label]
    out["cpu_s_blocks"] = total_children - mine
    out["cpu_s"] = own.ru_utime + own.ru_stime + total_children
    sp.report(out)


if __name__ == "__main__":
    sp.main(body)
