import os
import resource
import sys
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
    """CPU seconds since `began`, to stderr under label; returns the new mark."""
    now = cpu_seconds()
    print(f"cpu {label}: {now - began:.1f} s", file=sys.stderr)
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


def body(corner):
    start = time.time()
    params = om.rtl_params()
    n = params["N_DIV"]
    vmid = corner.vdd / 2
    folder = corner.dir
    budget = {}

    # BLOCKS AT THIS CORNER
    mark = cpu_seconds()
    _, table = blocks.code_table(corner, os.path.join(folder, "codes"))
    state = blocks.table_state(os.path.join(folder, "codes"))
    mark = stage("code table", mark)
    f_mid = table[:, 0]
    modes = {}
    for mode, fref in MODES:
        target = n * fref

        def count(code, window, fref=fref):
            return om.window_count(f_mid[code], fref, window, n)

        code, fail = om.band_search(count, params)
        point = lock_point(corner, os.path.join(folder, f"vco{mode}"), code, f_mid[code], target, state)
        modes[mode] = dict(fref=fref, target=target, code=code, fail=fail, point=point,
                           landing=f_mid[code] - target,
                           bound=om.landing_bound(f_mid, code, fref, params))
    mark = stage("VCO points", mark)
    v4 = modes["4000"]["point"]["vctrl_lock"]
    v3 = modes["3840"]["point"]["vctrl_lock"]
    cp = blocks.pump(corner, os.path.join(folder, "pump"), v4, code=ICP_CODE, more_vctrls=[v3])
    pump_at = {"4000": cp["points"][0], "3840": cp["points"][1]}
    mark = stage("pump and filter", mark)
    div = blocks.divider_delay(corner, os.path.join(folder, "divider"), f_hz=modes["4000"]["target"],
                               amp_v=modes["4000"]["point"]["amp_v"])
    if abs(div["ratio"] - n) > 0.01:
        raise sp.SimError(f"divider ratio {div['ratio']:.3f}, not {n}")
    mark = stage("divider", mark)
    st = blocks.startup(corner, os.path.join(folder, "startup"), state, f_mid[blocks.STATE_CODE], params)
    mark = stage("start-up", mark)
    pm = modes[PN_MODE]
    est = pnoise.estimate(corner, os.path.join(folder, "pn"), pm["code"],
                          pm["point"]["vctrl_lock"], effort="model")
    mark = stage("VCO noise", mark)
    if est["fm_unresolved"]:
        print(f"VCO noise: FM entries with no measurable sensitivity: {', '.join(est['fm_unresolved'])}",
              file=sys.stderr)

    # MODEL AT EACH FREQUENCY
    for mode, m in modes.items():
        p, pu = m["point"], pump_at[mode]
        icp = 0.5 * (pu["icp_up_a"] + pu["icp_dn_a"])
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

        lock = om.lock_settling(pu["icp_up_a"], pu["icp_dn_a"], cp["r_ohm"], cp["c1_f"],
                                loop["c2"], loop["kvco"], n, m["fref"], div["delay_s"],
                                cp["t_on_s"], m["bound"], leak=pu["leak_a"])
        total, parts = om.lock_time(st["ready_s"], lock["settle_s"], m["fref"], params)

        m.update(freq=freq, jit=jit, lock=lock, lock_s=total, parts=parts, loop=loop,
                 pn_1mhz=float(pnoise.spectrum(est, [1e6])[0] + 20 * np.log10(m["target"] / pm["target"])))

    mark = stage("model", mark)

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
            f"icp_r_{mode}_v": lp["icp"] * lp["r"],
            f"pn_1mhz_{mode}_dbc": m["pn_1mhz"],
            f"settle_{mode}_us": m["lock"]["settle_s"] * 1e6,
            f"settle_df_{mode}_mhz": m["lock"]["worst_df_hz"] / 1e6,
            f"settle_phase_{mode}": m["lock"]["worst_phase"], f"slips_{mode}": m["lock"]["slips"],
            f"lock_settled_{mode}": int(m["lock"]["settled"]),
            f"search_{mode}_us": m["parts"]["search"] * 1e6,
        })
        for source, value in m["jit"].items():
            if source != "total":
                budget[f"jit_{source}_{mode}_fs"] = value * 1e15

    # FIGURES: blocks shared by both frequencies
    budget.update({
        "icp_up_ua": cp["icp_up_a"] * 1e6, "icp_dn_ua": cp["icp_dn_a"] * 1e6,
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
        "pn_flicker_corner_khz": est["flicker_corner_hz"] / 1e3, "pn_amp_v": est["amp_v"],
        "pn_fm_unresolved": len(est["fm_unresolved"]),
        "n_div": n, "vco_wait_cycles": params["VCO_WAIT"], "search_cycles": om.search_cycles(params),
        "assumed_seq_cycles": om.SEQ_CYCLES, "assumed_ref_l_10k_dbc": om.REF_L_10K,
        "assumed_ref_floor_dbc": om.REF_L_FLOOR, "assumed_div_jitter_fs": om.DIV_EDGE_JITTER * 1e15,
        "assumed_buf_jitter_fs": om.BUF_EDGE_JITTER * 1e15,
        "f_code0_vmid_mhz": f_mid[0] / 1e6, "f_code15_vmid_mhz": f_mid[15] / 1e6,
    })
    budget["cpu_s"] = cpu_seconds()
    sp.report(budget)
    print(f"model bench: {time.time() - start:.0f} s wall", file=sys.stderr)


def checked(corner):
    try:
        body(corner)
    except ValueError as err:
        raise sp.SimError(f"model: {err}")


if __name__ == "__main__":
    sp.main(checked)
