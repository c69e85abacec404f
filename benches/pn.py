import math
import os
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import olas_spice as sp  # noqa: E402
import pnoise  # noqa: E402
from olas_model import band_search, rtl_params, window_count  # noqa: E402

F_TARGET = 4.0e9
F_REF = 125e6              # ref_b, the 4.00 GHz mode
LOCK_TOLERANCE = 3e6       # Hz from the target accepted as the lock point
LOCK_TRIES = 4             # secant steps on vctrl, at most
VCTRL_STEP = 0.1           # V, the secant's first step from vmid
WINDOW_EDGE = 0.4          # vctrl window: 0.4 V to vdd - 0.4 V


def lock_point(corner, folder):
    """Code the band search chooses at vmid for 4.00 GHz, and the vctrl
    where that code runs at 4.00 GHz (secant on short runs)."""
    params = rtl_params()
    vmid = corner.vdd / 2
    at_vmid = {}

    def count(code, window):
        if code not in at_vmid:
            at_vmid[code] = pnoise.frequency(corner, folder, code, [vmid], "_vmid")[0]
        return window_count(at_vmid[code], F_REF, window, params["N_DIV"])

    code, fail = band_search(count, params)
    if fail:
        raise sp.SimError(f"the band search finds no code for 4.00 GHz (ended at code {code})")
    v0, f0 = vmid, at_vmid[code]
    v1 = vmid + math.copysign(VCTRL_STEP, F_TARGET - f0)
    f1 = pnoise.frequency(corner, folder, code, [v1], "_try0")[0]
    for k in range(1, LOCK_TRIES + 1):
        if f1 == f0:
            raise sp.SimError(f"code {code}: vctrl does not tune the VCO")
        v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not WINDOW_EDGE <= v2 <= corner.vdd - WINDOW_EDGE:
            raise sp.SimError(f"code {code} reaches 4.00 GHz only at vctrl {v2:.3f} V")
        v0, f0 = v1, f1
        v1, f1 = v2, pnoise.frequency(corner, folder, code, [v2], f"_try{k}")[0]
        if abs(f1 - F_TARGET) < LOCK_TOLERANCE:
            return code, v1, f1, at_vmid
    raise sp.SimError(f"code {code}: no lock point within {LOCK_TRIES} steps "
                      f"({f1 / 1e6:.1f} MHz at {v1:.3f} V)")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def body(corner):
    folder = corner.dir
    code, vctrl, _, searched = lock_point(corner, os.path.join(folder, "lock"))
    est = pnoise.estimate(corner, os.path.join(folder, "estimate"), code, vctrl, effort="full")

    # RESULTS FILE (doc/plot_pn.py reads it)
    with open(os.path.join(folder, "pn_sources.txt"), "w") as f:
        f.write(f"# pn at {corner.name} {corner.temp:g} C, vdd {corner.vdd:g} V, "
                f"code {code}, vctrl {vctrl:.4f} V, estimate (ISF and .noise)\n")
        f.write(f"total {est['pn_1mhz_dbc']:.3f}\ncorner_hz {est['flicker_corner_hz']:.6g}\n")
        for name, value in est["sources"].items():
            f.write(f"source {name} {value:.3f}\n")
        for port in ("tank", "gate"):
            f.write(f"span_{port} {pnoise.EFFORTS['full'][port][1]:g}\n")
            for x, g in zip(*est[f"isf_{port}"]):
                f.write(f"isf_{port} {x:.5f} {g:.5f}\n")

    sys.stderr.write(
        "pn: the figures are an estimate: ngspice has no periodic noise analysis, so the "
        "phase noise comes from the impulse sensitivity function (charge kicks in a "
        "transient), .noise at frozen bias points over the cycle and the FM terms of the "
        "low-frequency nodes\n")
    sys.stderr.write(f"pn: band search at vmid: "
                     + ", ".join(f"code {k} {f / 1e6:.1f} MHz" for k, f in sorted(searched.items()))
                     + "\n")
    fig = {"pn_1mhz_dbc": est["pn_1mhz_dbc"]}
    for name, value in est["sources"].items():
        fig[f"pn_src_{name}_dbc"] = value
    fig.update(pn_fm_total_dbc=est["fm_total_dbc"], pn_fm_unresolved=len(est["fm_unresolved"]),
               isf_rms=est["isf_rms"],
               q_max_fc=est["q_max_c"] * 1e15,
               flicker_corner_khz=est["flicker_corner_hz"] / 1e3,
               f_mhz=est["f_hz"] / 1e6, amp_vpk_diff=est["amp_v"],
               code_4000=code, vctrl_4000_v=vctrl)
    for name, k in est["fm_k"].items():
        unit = "mhz_per_ma" if pnoise.FM_NODES[name][1] == "i" else "mhz_per_v"
        fig[f"fm_k_{name}_{unit}"] = k / (1e9 if unit == "mhz_per_ma" else 1e6)
    fig["cpu_s"] = cpu_seconds()
    sp.report(fig)


if __name__ == "__main__":
    sp.main(body)
