import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks  # noqa: E402
import loop  # noqa: E402
import olas_model  # noqa: E402
import olas_spice as sp  # noqa: E402
from loop import (C1_NODE, FB_PIN, FREF, KICK, N_DIV, REF_PIN, STEP_T,  # noqa: E402
                  TANK, TREF, WINDOW)

# START FROM THE LOGIC'S PRESET
# The landing code at the hold driver's vctrl, the pump off and the divider
# running, as the search leaves them; the reference runs from the start. At
# the pause the reference is moved so that its first edge after CLOSE lands
# PHASE_ERROR_RAD beyond run 0's offset, and CLOSE (hold falling, en_cp
# rising) follows the reference edge one period ahead of that pair, as the
# logic's flops clocked from the reference change them.
PHASE_ERROR_RAD = 0.25
PHASE_ERROR = PHASE_ERROR_RAD / (2 * math.pi * FREF)   # 318.3 ps at 125 MHz
T_FREQ = 44e-9                # fb period read from here, after the amplitude loop settled
FREQ_PERIODS = 3              # fb periods read
T_ALIGN = 80e-9               # pause: hold level and fb read, the reference placed
T_LEAD = 10e-9                # first pair at least this after the pause
CLOSE_DELAY = 1e-9            # CLOSE after the reference edge before the first pair
LOGIC_EDGE = 0.1e-9           # hold and en_cp ramps into the logic's output buffers

# LENGTH FROM THE MODEL
LEFT = 1e-12                  # model's remaining error to reach over the last window
MODEL_CYCLES = 1500           # model run; not settled by then fails the bench
CHECKPOINT = 50               # progress pause every this many cycles


# MODEL

def model_inputs(pre, pump, divider):
    """The model's parameters at this corner, from the blocks' measurements:
    the pump's up and down currents, t_on and leakage, the filter with
    C(vctrl) on C2, the fit's Kvco at the lock point, the divider's delay."""
    return dict(icp_up=pump["icp_up_a"], icp_dn=pump["icp_dn_a"], r=pump["r_ohm"], c1=pump["c1_f"],
                c2=pump["c2_f"] + pre["c_vctrl"], kvco=pre["k1"], n=N_DIV, fref=FREF,
                t_div=divider["delay_s"], t_on=pump["t_on_s"], leak=pump["leak_a"])


def model_run(params, df0, error, cycles=MODEL_CYCLES):
    """The model's loop from CLOSE with the VCO df0 off the target and the
    first pair `error` beyond the model's static offset (fb - ref). Returns
    (offsets from the first pair on, static offset)."""
    p = dict(params)
    leak = p.pop("leak")
    settled = olas_model.static_offset(p["icp_up"], p["icp_dn"], p["t_on"], p["fref"], leak)
    tref = 1 / p["fref"]
    # fb's divided edge before the first pair falls t_div ahead of it, at
    # the VCO's own frequency from CLOSE; the one before that must come
    # before CLOSE, as the deck's does
    theta0 = (tref + settled + error - p["t_div"]) * (p["n"] * p["fref"] + df0) / p["n"]
    if not 0 < theta0 < 1:
        raise sp.SimError(f"the model's first divided edge at {theta0:.3f} of a period after CLOSE: "
                          "outside the period before the first reference edge")
    _, off, _ = olas_model.phase_transient(df0=df0, theta0=theta0, cycles=cycles, leak=leak, **p)
    return np.asarray(off, float), settled


def cycles_to_left(offsets, settled, left=LEFT, window=WINDOW):
    """Cycles after the first pair by which the model's remaining error
    |offset - settled| has stayed under `left` for a whole window: the
    run's length."""
    x = np.asarray(offsets, float)
    if len(x) < window + 1 or not np.all(np.isfinite(x)) or not np.isfinite(settled):
        raise sp.SimError(f"{len(x)} model offsets: at least {window + 1} finite ones needed")
    out = np.nonzero(np.abs(x - settled) >= left)[0]
    first_in = 0 if not len(out) else int(out[-1]) + 1
    if first_in >= len(x) - window:
        raise sp.SimError(f"the model has not stayed within {left * 1e12:.2f} ps for {window} cycles "
                          f"in {len(x) - 1} cycles")
    return first_in + window - 1


def model_length(params, df0, error):
    """The sign of the phase error whose settling the model makes longer,
    and that run's length in cycles. Returns (sign, cycles, offsets,
    settled)."""
    best = None
    for sign in (1, -1):
        off, settled = model_run(params, df0, sign * error)
        n = cycles_to_left(off, settled)
        if best is None or n > best[1]:
            best = (sign, n, off, settled)
    return best


def model_left(offsets, settled, cycles, window=WINDOW):
    """The model's remaining error over the window ending at `cycles`."""
    x = np.asarray(offsets, float)
    if cycles >= len(x) or cycles < window - 1:
        raise sp.SimError(f"the model ran {len(x)} cycles, {cycles} asked for")
    return float(np.abs(x[cycles - window + 1:cycles + 1] - settled).max())


# THE DECK

def deck_top(corner, code, title):
    """olas_pll at the landing code with the hold driver on and the pump
    off, the divider running and the reference running from the start;
    hold and en_cp come through the logic's output buffers from ramps at
    tcl (ns), which the pause sets."""
    vdd = corner.vdd
    ref = loop.stimulus("refs", "refs", FREF, "1e-9*V(dly)", vdd)
    ramp = f"min(1, max(0, (time*1e9 - V(tcl))/{LOGIC_EDGE * 1e9:g}))"
    cells = loop.kit_cells(corner, ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__a22o_1"))
    return f"""* Olas loop bench: {title}
{corner.includes()}{cells}.include {sp.level("vco")}
.include {sp.level("divider")}
.include {sp.level("pll")}
.param vtp = {vdd:.4f} vtn = {vdd:.4f}
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
{loop.levels(vdd, code)}Ven_bias en_bias 0 {{vdd}}
Ven_vco en_vco 0 {{vdd}}
Ven_div en_div 0 {{vdd}}
Ven_buf en_buf 0 {{vdd}}
Vvint_c vint_c 0 {{vdd}}
* CLOSE: hold falls and en_cp rises at tcl (ns), through the logic's buffers
Vtcl tcl 0 1e6
Bcls_cp cls_cp 0 V = {vdd:.4f}*{ramp}
Bcls_hold cls_hold 0 V = {vdd:.4f}*(1 - {ramp})
Xlcp cls_cp 0 0 vddl vddl en_cp sky130_fd_sc_hd__buf_1
Xlhold cls_hold 0 0 vddl vddl hold sky130_fd_sc_hd__buf_1
* reference stimulus, its delay dly (ns) set at the pause
Vdly dly 0 -6
{loop.ref_path(ref)}
xpll {REF_PIN} {FB_PIN} clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0
+ en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd 0 olas_pll
{loop.fb_load(corner)}{sp.adc_pins()}* the operating point solves vctrl and C1 with the hold driver on; the tank
* KICK V each side off its operating point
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
reset
"""


def hold_lines(vdd):
    """Control lines at the pause: vctrl and C1 as the hold driver leaves
    them over the last reference period, fb's period over FREQ_PERIODS from
    T_FREQ, and the reference path's delay from its last edges."""
    return f"""let vth = {vdd / 2:.4f}
let vh = -1
let ch = -1
let fa = -1
let fz = -1
let rs = -1
let rp = -1
meas tran vh avg v(vctrl) from={T_ALIGN - TREF:.6g} to={T_ALIGN:.6g}
meas tran ch avg v({C1_NODE}) from={T_ALIGN - TREF:.6g} to={T_ALIGN:.6g}
meas tran fa when v({FB_PIN})=vth rise=1 from={T_FREQ:.6g}
meas tran fz when v({FB_PIN})=vth rise={FREQ_PERIODS + 1} from={T_FREQ:.6g}
meas tran rs when v(refs)=vth rise=last
meas tran rp when v({REF_PIN})=vth rise=last
let per = (fz - fa)/{FREQ_PERIODS}
let path = rp - rs
if path < 0
  let path = path + {TREF:.6e}
end
echo "hold_vctrl_v = $&vh"
echo "hold_c1_v = $&ch"
echo "hold_fb_period_s = $&per"
echo "hold_last_fb_s = $&fz"
echo "ref_path_s = $&path"
"""


def close_lines(target):
    """Control lines at the pause, after hold_lines: the first fb edge at
    least T_LEAD after the pause, the reference moved so that its edge
    reaches the PFD `target` ahead of it (fb - ref = target), CLOSE
    CLOSE_DELAY after the reference edge one period earlier."""
    return f"""let k = ceil(({T_ALIGN + T_LEAD:.6e} - fz)/per)
let tfb = fz + k*per
let tst = tfb - ({target:.6e}) - path
let dly = (tst - {TREF:.6e}*floor(tst/{TREF:.6e}))*1e9
let tcl = (tst - {TREF - CLOSE_DELAY:.6e})*1e9
alter vdly dc = $&dly
alter vtcl dc = $&tcl
echo "close_first_fb_s = $&tfb"
echo "close_ns = $&tcl"
"""


def deck_preview(corner, code):
    """The deck's own hold state before CLOSE, for the model's length."""
    return deck_top(corner, code, "whole loop at the preset, hold state before CLOSE") + f"""save {FB_PIN} refs {REF_PIN} vctrl {C1_NODE}
tran {STEP_T:g} {T_ALIGN:.6g} 0 {STEP_T:g}
{hold_lines(corner.vdd)}.endc
.end
"""


def checkpoints(t_end, every=CHECKPOINT):
    """Progress pauses every `every` reference cycles after the pause."""
    return [T_ALIGN + k * every * TREF for k in range(1, int((t_end - T_ALIGN) / (every * TREF)) + 1)
            if T_ALIGN + k * every * TREF < t_end - TREF]


def deck_full(corner, code, target, cycles, klu=False):
    """The whole loop from the preset: one transient, paused at T_ALIGN to
    read the hold state and place the reference and CLOSE, then run
    `cycles` reference cycles beyond the first pair, with progress pauses."""
    vdd = corner.vdd
    t_end = T_ALIGN + T_LEAD + TREF + (cycles + 0.5) * TREF
    marks = checkpoints(t_end)
    stops = "".join(f"stop when time = {t:.6g}\n" for t in [T_ALIGN] + marks)
    progress = "".join("resume\nlet tnow = time[length(time)-1]\necho \"progress $&tnow\"\n" for _ in marks)
    option = ".option klu\n" if klu else ""
    return deck_top(corner, code, "whole loop from the logic's preset, 0.25 rad at CLOSE").replace(
        ".option method=trap\n", f".option method=trap\n{option}") + f"""save {FB_PIN} refs {REF_PIN} vctrl {C1_NODE} hold en_cp
{stops}tran {STEP_T:g} {t_end:.6g} 0 {STEP_T:g}
{hold_lines(vdd)}{close_lines(target)}{progress}resume
wrdata run_full.txt {REF_PIN} {FB_PIN} vctrl {C1_NODE}
.endc
.end
""", len(marks) + 1


# RUNNING NGSPICE WITH PROGRESS

START = time.time()


def cpu_so_far():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def say(text):
    """A progress line on the bench's log, flushed at once."""
    stamp = time.strftime("%H:%M:%S", time.gmtime())
    print(f"progress {stamp} UTC: {text}, bench CPU so far {cpu_so_far():.0f} s", file=sys.stderr, flush=True)


def process_cpu(pid):
    """CPU seconds of a running process from /proc, or None."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            fields = f.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


def run_streamed(folder, name, text, label, stops, t_end):
    """Run one deck as loop.run_deck does, reporting each progress pause
    (`progress <time>` echoed by the deck) with the simulated time and the
    deck's CPU as it comes. Returns (figures, log)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(sp.SPICEINIT)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    line_buffered = ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []
    proc = subprocess.Popen(line_buffered + ["ngspice", "-b", name + ".sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for ln in proc.stdout:
        lines.append(ln.rstrip("\n"))
        m = re.match(r"^progress\s+(\S+)\s*$", ln)
        if m:
            cpu = process_cpu(proc.pid)
            say(f"{label} at {float(m.group(1)) * 1e9:.0f} of {t_end * 1e9:.0f} ns simulated, "
                f"its CPU {cpu if cpu is not None else float('nan'):.0f} s")
    proc.stdout.close()
    _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    loop.book(label, usage.ru_utime + usage.ru_stime)
    out = "\n".join(lines) + "\n"
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(out)
    return check_log(os.path.join(folder, name + ".sp"), out, code, stops)


def check_log(deck, out, code, stops):
    """The figures of a finished ngspice log, as loop.run_deck reads them:
    the pauses asked for and no error line."""
    lines = out.splitlines()
    paused = sum("condition met: stop" in ln for ln in lines)
    if paused != stops:
        raise sp.SimError(f"{deck}: {paused} pauses, {stops} expected")
    expected = re.compile(r"^\s*(doAnalyses: pause requested|((run|tran) )?simulation interrupted)\s*$")
    problems = [ln for ln in lines
                if re.search(r"\berror\b|failed|simulation interrupted|timestep too small"
                             r"|could not find a valid modelname", ln, re.I)
                and not expected.match(ln)
                and "no error" not in ln.lower()
                and not ln.lstrip().lower().startswith("warning")]
    if code != 0 or problems:
        tail = "\n".join(problems[:8] or lines[-8:])
        raise sp.SimError(f"{deck} failed (exit {code}):\n{tail}")
    figures = {}
    for ln in lines:
        m = sp.LINE.match(ln)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures, out


def step(label, simulated, work):
    """Run one step of the bench between two progress lines."""
    say(f"{label} starts ({simulated})")
    result = work()
    say(f"{label} ends")
    return result


# RESULTS

def hold_state(figures):
    """vctrl, C1, fb's period and the reference path as the pause read
    them; a value out of its range fails."""
    vh, ch, per, path = sp.need(figures, "hold_vctrl_v", "hold_c1_v", "hold_fb_period_s", "ref_path_s")
    if not 0 < vh < 2.5 or not 0 < ch < 2.5:
        raise sp.SimError(f"hold state: vctrl {vh} V, C1 {ch} V")
    if not 0.5 * TREF < per < 2 * TREF:
        raise sp.SimError(f"hold state: fb period {per * 1e9:.3f} ns, no divided tank")
    if not 0 < path < TREF / 2:
        raise sp.SimError(f"hold state: reference path delay {path * 1e12:.0f} ps")
    return dict(vctrl=vh, c1=ch, fb_period=per, f_vco=N_DIV / per, path=path)


def write_model(path, offsets, settled, title):
    with open(path, "w") as f:
        f.write(f"# {title}: cycle after the first pair, model fb minus ref (s), its static offset {settled:.6e} s\n")
        for k, x in enumerate(offsets):
            f.write(f"{k},{x:.6e}\n")


# THE BENCH

def body(corner):
    figures, got = {}, {}
    lanes = 2 if sp.workers() >= 2 else 1
    say(f"loop_full at {corner.name}: preset, blocks, run 0 and the hold state first, "
        f"{lanes} lane(s)")

    def fail(where, err):
        loop.report_cpu(figures)
        raise sp.SimError(f"{where}: {err}")

    # preset: code table, band search, the code's f(vctrl)
    try:
        pre = step("preset", "code table and three VCO points, VCO bench decks", lambda: loop.preset(corner))
    except (sp.SimError, ValueError, OSError) as err:
        fail("preset", err)
    figures.update(preset_code=pre["code"], vctrl_lock_v=pre["v_lock"], kvco_mhz_per_v=pre["k1"] / 1e6,
                   c_vctrl_pf=pre["c_vctrl"] * 1e12, f_vmid_mhz=pre["f_vmid"] / 1e6)

    # blocks, run 0 and the deck's own hold state, in two lanes
    def preview():
        folder = os.path.join(corner.dir, "hold")
        out, _ = run_streamed(folder, "hold", deck_preview(corner, pre["code"]), "hold", 0, T_ALIGN)
        return hold_state(out)

    first = [("hold", lambda: step("hold", f"0 to {T_ALIGN * 1e9:.0f} ns", preview)),
             ("divider", lambda: step("divider", "model bench's divider deck",
                                      lambda: blocks.divider_delay(corner, os.path.join(corner.dir, "divider"))))]
    second = [("pump", lambda: step("pump", "model bench's pump deck",
                                    lambda: blocks.pump(corner, os.path.join(corner.dir, "pump"), pre["v_lock"]))),
              ("run0", lambda: step("run_0", "five trials of 4 cycles",
                                    lambda: loop.run0(corner, pre["v_lock"])))]
    errors = []
    loop.run_lanes([first, second], lanes == 2, got, errors)
    if errors:
        fail("before the long run", "; ".join(errors))
    hold, pump, div, run0 = got["hold"], got["pump"], got["divider"], got["run0"]
    offset0 = run0["static_offset_s"]
    figures.update(hold_vctrl_v=hold["vctrl"], hold_c1_v=hold["c1"], f_hold_mhz=hold["f_vco"] / 1e6,
                   df_hold_mhz=(hold["f_vco"] - N_DIV * FREF) / 1e6, static_offset_ps=offset0 * 1e12,
                   icp_up_ua=pump["icp_up_a"] * 1e6, icp_dn_ua=pump["icp_dn_a"] * 1e6,
                   r_kohm=pump["r_ohm"] / 1e3, c1_pf=pump["c1_f"] * 1e12, c2_pf=pump["c2_f"] * 1e12,
                   t_on_ps=pump["t_on_s"] * 1e12, t_div_ps=div["delay_s"] * 1e12)

    # the model's length at the deck's own hold state
    params = model_inputs(pre, pump, div)
    df0 = hold["f_vco"] - N_DIV * FREF
    try:
        sign, cycles, model_off, model_settled = model_length(params, df0, PHASE_ERROR)
    except (sp.SimError, ValueError) as err:
        fail("model", err)
    target = offset0 + sign * PHASE_ERROR
    figures.update(phase_error_ps=sign * PHASE_ERROR * 1e12, phase_error_rad=sign * PHASE_ERROR_RAD,
                   cycles_model=cycles, model_static_offset_ps=model_settled * 1e12,
                   model_left_ps=model_left(model_off, model_settled, cycles) * 1e12)
    write_model(os.path.join(corner.dir, "model_full.csv"), model_off[:cycles + 1], model_settled,
                f"loop_full bench, model at {corner.name}")

    # the long run
    text, stops = deck_full(corner, pre["code"], target, cycles)
    t_end = T_ALIGN + T_LEAD + TREF + (cycles + 0.5) * TREF
    folder = os.path.join(corner.dir, "run_full")
    try:
        out, _ = step("run_full", f"0 to {t_end * 1e9:.0f} ns, {cycles} cycles after the first pair",
                      lambda: run_streamed(folder, "run_full", text, "run_full", stops, t_end))
        own = hold_state(out)
        t_close = sp.need(out, "close_ns")[0] * 1e-9
        waves = loop.read_waves(os.path.join(folder, "run_full.txt"))
        ref, offsets, _ = loop.closed_offsets(waves, corner.vdd, t_close)
        loop.write_offsets(os.path.join(corner.dir, "offsets_run_full.csv"), ref, offsets,
                           f"loop_full bench, whole loop from the preset, {corner.name}")
        loop.check_first_pair(offsets, target, "run_full")
    except (sp.SimError, ValueError, OSError) as err:
        fail("run_full", err)

    # its figures against run 0, and the model at the run's own hold state
    figures.update(hold_vctrl_run_v=own["vctrl"], hold_c1_run_v=own["c1"], f_hold_run_mhz=own["f_vco"] / 1e6,
                   first_pair_ps=offsets[0] * 1e12, vctrl_end_v=float(waves["vctrl"][-1]))
    off_own, settled_own = model_run(params, own["f_vco"] - N_DIV * FREF, sign * PHASE_ERROR)
    figures["model_left_run_ps"] = model_left(off_own, settled_own, len(offsets) - 1) * 1e12
    try:
        tail = loop.tail_cycles(dict(icp=0.5 * (params["icp_up"] + params["icp_dn"]), r=params["r"],
                                     c1=params["c1"], c2=params["c2"], kvco=params["kvco"], n=N_DIV,
                                     fref=FREF, t_div=params["t_div"]))
        run = dict(ref=ref, offsets=offsets)
        figures.update(loop.closed_loop_figures(run, tail, "full", offset0, against_run0=True))
    except (sp.SimError, ValueError) as err:
        fail("run_full", err)
    figures["lock_err_ps"] = figures["lock_err_run_full_vs_run0_ps"]
    if "settle_run_full_us" in figures:
        figures["settle_us"] = figures["settle_run_full_us"]
    say(f"loop_full at {corner.name} done")
    loop.report_cpu(figures)
    cpu = {k: v for k, v in loop.CPU.items() if k in ("hold", "run_full")}
    sp.report({f"cpu_s_{k}": v for k, v in cpu.items()})


if __name__ == "__main__":
    sp.main(body)
