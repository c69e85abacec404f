import os
import resource
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks  # noqa: E402
import olas_model as om  # noqa: E402
import olas_spice as sp  # noqa: E402
import pnoise  # noqa: E402

MODES = (("3840", 120e6), ("4000", 125e6))
KVCO_GUESS = 300e6            # Hz/V: first step from vmid towards the lock point
WINDOW_MARGIN = 0.4           # V: vctrl window is 0.4 V to vdd - 0.4 V
ICP_CODE = 6
PN_MODE = "4000"              # the VCO's noise is estimated here; 3.84 GHz scales it


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def stage(label, began):
    """Wall seconds since `began`, to stderr under label; returns the new mark."""
    now = time.time()
    print(f"{label}: {now - began:.1f} s wall, {cpu_seconds():.0f} CPU-s so far", file=sys.stderr, flush=True)
    return now


def lock_point(corner, folder, code, f_mid, target, state):
    """The code's lock point: one VCO point at vmid moved by the frequency
    error at KVCO_GUESS, from the code table's settled state, then its own
    Kvco gives vctrl at the target."""
    vmid = corner.vdd / 2
    lo, hi = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    v_try = float(np.clip(vmid + (target - f_mid) / KVCO_GUESS, lo, hi))
    point = blocks.vco_points(corner, folder, code, [v_try], state=state, f_hz=f_mid)[0]
    v_lock = v_try + (target - point["f_hz"]) / point["kvco_hz_per_v"]
    if not lo <= v_lock <= hi:
        raise sp.SimError(f"code {code}: {target / 1e6:.0f} MHz needs vctrl {v_lock:.3f} V, "
                          f"outside {lo:.1f} to {hi:.2f} V")
    point["vctrl_lock"] = v_lock
    return point


class Lane(threading.Thread):
    """Steps run one after the other, each result stored under its name; a
    step that fails ends the lane and is kept for the report."""

    def __init__(self, steps, results, errors, done):
        super().__init__()
        self.steps, self.results, self.errors, self.done = steps, results, errors, done

    def run(self):
        for k, (name, step) in enumerate(self.steps):
            began = time.time()
            try:
                self.results[name] = step()
            except (sp.SimError, ValueError, OSError, KeyError) as err:
                self.errors.append(f"{name}: {err!r}" if isinstance(err, KeyError) else f"{name}: {err}")
                for later, _ in self.steps[k:]:
                    self.done[later].set()
                return
            self.done[name].set()
            stage(name, began)


def body(corner):
    start = time.time()
    params = om.rtl_params()
    schedule = om.startup_schedule(params)
    n = params["N_DIV"]
    vmid = corner.vdd / 2
    folder = corner.dir
    budget = {}

    # CODE TABLE: the codes that the search and the landing bounds need
    mark = time.time()
    f_mid, state, waves = blocks.search_table(corner, os.path.join(folder, "codes"),
                                              [fref for _, fref in MODES], params)
    mark = stage("code table", mark)
    modes = {}
    for mode, fref in MODES:
        target = n * fref

        def count(code, window, fref=fref):
            return om.window_count(f_mid[code], fref, window, n)

        code, fail = om.band_search(count, params)
        reach = om.reachable_codes(f_mid, fref, params)
        modes[mode] = dict(fref=fref, target=target, code=code, fail=fail, reach=reach,
                           landing=f_mid[code] - target,
                           bound=max(om.landing_bound(f_mid, c, fref, params) for c in reach))

    # BLOCKS AT THIS CORNER, in two lanes after the code table: the start-up
    # deck then the pump and the divider at the lock points; the lock points
    # then the VCO noise at the 4.00 GHz one
    got, errors = {}, []
    names = ("startup", "pump", "divider", "point3840", "point4000", "noise")
    done = {name: threading.Event() for name in names}

    def need(name):
        done[name].wait()
        if name not in got:
            raise sp.SimError(f"no result from {name}")
        return got[name]

    def point(mode):
        m = modes[mode]
        return lock_point(corner, os.path.join(folder, f"vco{mode}"), m["code"], f_mid[m["code"]],
                          m["target"], state)

    def pump():
        p4 = need("point4000")
        return blocks.pump(corner, os.path.join(folder, "pump"), p4["vctrl_lock"], p4["c_vctrl_f"], code=ICP_CODE,
                           more_vctrls=[need("point3840")["vctrl_lock"]])

    def divider():
        div = blocks.divider_delay(corner, os.path.join(folder, "divider"), f_hz=modes["4000"]["target"],
                                   amp_v=need("point4000")["amp_v"])
        if abs(div["ratio"] - n) > 0.01:
            raise sp.SimError(f"divider ratio {div['ratio']:.3f}, not {n}")
        return div

    def noise():
        pm = modes[PN_MODE]
        return pnoise.estimate(corner, os.path.join(folder, "pn"), pm["code"], need(f"point{PN_MODE}")["vctrl_lock"],
                               effort="model")

    lanes = [[("startup", lambda: blocks.startup(corner, os.path.join(folder, "startup"), state,
                                                 f_mid[blocks.STATE_CODE], params)),
              ("pump", pump), ("divider", divider)],
             [("point4000", lambda: point("4000")), ("point3840", lambda: point("3840")), ("noise", noise)]]
    threads = [Lane(steps, got, errors, done) for steps in lanes]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for name in names:
        if not done[name].is_set():
            errors.append(f"{name}: not run")
    if errors:
        raise sp.SimError("; ".join(errors))
    for mode in modes:
        modes[mode]["point"] = got[f"point{mode}"]
    cp, div, st, est = got["pump"], got["divider"], got["startup"], got["noise"]
    pump_at = {"4000": cp["points"][0], "3840": cp["points"][1]}
    pm = modes[PN_MODE]
    mark = stage("blocks", mark)
    if est["fm_unresolved"]:
        print(f"VCO noise: FM entries with no measurable sensitivity: {', '.join(est['fm_unresolved'])}",
              file=sys.stderr)

    # MODEL AT EACH FREQUENCY
    # The pump's gain is its charge per unit phase, measured at the 4.00 GHz
    # lock point; at 3.84 GHz its DC current scales it.
    gain = cp["icp_phase_a"] / (0.5 * (cp["icp_up_a"] + cp["icp_dn_a"]))
    for mode, m in modes.items():
        p, pu = m["point"], pump_at[mode]
        icp = gain * 0.5 * (pu["icp_up_a"] + pu["icp_dn_a"])
        loop = dict(icp=icp, r=cp["r_ohm"], c1=cp["c1_f"], c2=cp["c2_f"] + p["c_vctrl_f"],
                    kvco=p["kvco_hz_per_v"], n=n, fref=m["fref"], t_div=div["delay_s"])
        freq = om.frequency_figures(**loop)

        # One estimate serves both frequencies: at a fixed offset L scales
        # as f0 squared, the tank's Q and swing taken as equal.
        f = om.offsets()
        l_vco = pnoise.spectrum(est, f) + 20 * np.log10(m["target"] / pm["target"])
        sources = om.noise_sources(f, loop, m["target"], l_vco,
                                   pu["noise_f_hz"], pu["noise_a2_hz"], cp["t_on_s"], corner.temp)
        jit = om.jitter_budget(f, sources, m["target"])

        # the rail from reset: its excess in each search window moves the
        # codes the search can reach, and what is left at CLOSE drifts
        rail = st["rail"]
        means, drift = om.rail_drift(rail, rail["t_vco"], m["fref"], params, rail["tau"])
        m["reach"] = om.reachable_codes(f_mid, m["fref"], params, drift=means)
        m["bound"] = max(om.landing_bound(f_mid, c, m["fref"], params) for c in m["reach"])
        m["rail_means"], m["drift"] = means, drift
        lock = om.lock_settling(gain * pu["icp_up_a"], gain * pu["icp_dn_a"], cp["r_ohm"], cp["c1_f"],
                                loop["c2"], loop["kvco"], n, m["fref"], div["delay_s"],
                                cp["t_on_s"], m["bound"], leak=pu["leak_a"], drift=drift)
        total, parts = om.lock_time(st["ready_s"], lock["settle_s"], m["fref"], params)

        m.update(freq=freq, jit=jit, lock=lock, lock_s=total, parts=parts, loop=loop,
                 pn_1mhz=float(pnoise.spectrum(est, [1e6])[0] + 20 * np.log10(m["target"] / pm["target"])))

    stage("model", mark)

    # FIGURES: the rows' four, once for each frequency
    for name, pick in (("bw_mhz", lambda m: m["freq"]["bw_mhz"]),
                       ("peaking_db", lambda m: m["freq"]["peaking_db"]),
                       ("jitter_ps", lambda m: m["jit"]["total"] * 1e12),
                       ("lock_us", lambda m: m["lock_s"] * 1e6)):
        for mode in ("3840", "4000"):
            sp.report({name: pick(modes[mode])})

    # FIGURES: each frequency's own
    for mode, m in modes.items():
        p, fr, lp = m["point"], m["freq"], m["loop"]
        budget.update({
            f"bw_{mode}_mhz": fr["bw_mhz"], f"peaking_{mode}_db": fr["peaking_db"],
            f"fc_{mode}_mhz": fr["fc_mhz"], f"pm_{mode}_deg": fr["pm_deg"],
            f"jitter_{mode}_ps": m["jit"]["total"] * 1e12, f"lock_{mode}_us": m["lock_s"] * 1e6,
            f"code_{mode}": m["code"], f"search_fail_{mode}": int(m["fail"]),
            f"landing_{mode}_mhz": m["landing"] / 1e6, f"landing_bound_{mode}_mhz": m["bound"] / 1e6,
            f"vctrl_lock_{mode}_v": p["vctrl_lock"], f"vctrl_excursion_{mode}_v": p["vctrl_lock"] - vmid,
            f"kvco_{mode}_mhz_per_v": lp["kvco"] / 1e6, f"c_vctrl_{mode}_pf": p["c_vctrl_f"] * 1e12,
            f"c_vctrl_fast_{mode}_pf": p["c_vctrl_fast_f"] * 1e12, f"c2_total_{mode}_pf": lp["c2"] * 1e12,
            f"amp_{mode}_v": p["amp_v"], f"icp_{mode}_ua": lp["icp"] * 1e6,
            f"icp_dc_{mode}_ua": 0.5e6 * (pump_at[mode]["icp_up_a"] + pump_at[mode]["icp_dn_a"]),
            f"reachable_codes_{mode}": len(m["reach"]), f"reachable_low_{mode}": min(m["reach"]),
            f"reachable_high_{mode}": max(m["reach"]), f"reachable_mask_{mode}": sum(1 << c for c in m["reach"]),
            f"icp_r_{mode}_v": lp["icp"] * lp["r"],
            f"pn_1mhz_{mode}_dbc": m["pn_1mhz"],
            f"settle_{mode}_us": m["lock"]["settle_s"] * 1e6,
            f"settle_df_{mode}_mhz": m["lock"]["worst_df_hz"] / 1e6,
            f"settle_phase_{mode}": m["lock"]["worst_phase"], f"slips_{mode}": m["lock"]["slips"],
            f"lock_settled_{mode}": int(m["lock"]["settled"]),
            f"search_{mode}_us": m["parts"]["search"] * 1e6,
            f"rail_window0_{mode}_mhz": m["rail_means"][0] / 1e6,
            f"rail_close_{mode}_khz": m["drift"][0] / 1e3,
        })
        for source, value in m["jit"].items():
            if source != "total":
                budget[f"jit_{source}_{mode}_fs"] = value * 1e15

    # FIGURES: blocks shared by both frequencies
    budget.update({
        "icp_up_ua": cp["icp_up_a"] * 1e6, "icp_dn_ua": cp["icp_dn_a"] * 1e6,
        "icp_phase_ua": cp["icp_phase_a"] * 1e6, "icp_phase_share": gain,
        "pump_leak_na": cp["leak_a"] * 1e9, "t_on_ns": cp["t_on_s"] * 1e9,
        "static_offset_ps": -cp["q_net_c"] / (0.5 * (cp["icp_up_a"] + cp["icp_dn_a"])) * 1e12,
        "r_kohm": cp["r_ohm"] / 1e3, "c1_pf": cp["c1_f"] * 1e12, "c2_mim_pf": cp["c2_f"] * 1e12,
        "t_div_ns": div["delay_s"] * 1e9,
        "ready_ns": st["ready_s"] * 1e9, "hold_ns": st["hold_settled_s"] * 1e9,
        "hold_offset_mv": st["hold_offset_v"] * 1e3, "vco_start_ns": st["vco_start_s"] * 1e9,
        "vco_settled_ns": st["vco_settled_s"] * 1e9,
        "class_b_amp_v": st["class_b_amp_v"], "class_c_amp_v": st["class_c_amp_v"],
        "first_window_count_err": st["first_window_count_err"],
        "first_window_tail_share": st["first_window_tail_share"],
        "first_window_tail_mhz": st["first_window_tail_hz"] / 1e6,
        "first_window_tail_settled": st["first_window_tail_settled"],
        "f_settled_mhz": st["f_settled_hz"] / 1e6,
        "rail_gap_vco_mv": st["rail"]["gap_vco"] * 1e3, "rail_gap_open_mv": st["rail"]["gap_open"] * 1e3,
        "rail_slope_mhz_per_v": st["rail"]["slope"] / 1e6,
        **({"rail_tau_us": st["rail"]["tau"] * 1e6} if np.isfinite(st["rail"]["tau"]) else {}),
        "rail_tail_flat": int(not np.isfinite(st["rail"]["tau"])),
        "pn_flicker_corner_khz": est["flicker_corner_hz"] / 1e3, "pn_amp_v": est["amp_v"],
        "pn_fm_unresolved": len(est["fm_unresolved"]),
        "n_div": n, "vco_wait_cycles": params["VCO_WAIT"], "search_cycles": om.search_cycles(params),
        "class_c_cycles": schedule["class_c"], "first_window_cycles": schedule["open"],
        "seq_cycles": om.sequencer_cycles(), "assumed_ref_l_10k_dbc": om.REF_L_10K,
        "assumed_ref_floor_dbc": om.REF_L_FLOOR, "assumed_div_jitter_fs": om.DIV_EDGE_JITTER * 1e15,
        "assumed_buf_jitter_fs": om.BUF_EDGE_JITTER * 1e15,
        "codes_run": int(np.isfinite(f_mid).sum()), "code_table_waves": waves,
    })
    budget["wall_s"] = time.time() - start
    budget["cpu_s"] = cpu_seconds()
    sp.report(budget)


def checked(corner):
    try:
        body(corner)
    except ValueError as err:
        raise sp.SimError(f"model: {err}")


if __name__ == "__main__":
    sp.main(checked)
