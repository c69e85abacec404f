import math
import os
import resource

from olas_spice import SimError, main, need, report, run

BENCHES = os.path.dirname(os.path.abspath(__file__))
DECKS = ("pfd_cp_dc", "pfd_cp_edges", "pfd_cp_dump", "pfd_cp_hold", "pfd_cp_enable")
LEVELS = ("lo", "mid", "hi")   # out at 0.4 V, vmid, vdd - 0.4 V
RELAYED = ("icp", "icp15", "ton", "d0", "qnet", "qfix15", "dump", "dump15", "leak",
           "hold", "pfdcp", "r", "iref", "idd", "en")  # the decks' own figures, by first word
ENABLE = ("en_up_settle_ns", "en_dn_settle_ns", "en_close_up_settle_ns", "en_close_dn_settle_ns")


def kit_cells():
    """The kit's standard-cell netlist, for the bench's own clock and rail drivers."""
    root = os.environ.get("PDK_ROOT")
    path = os.path.join(root or "", "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not root or not os.path.exists(path):
        raise SimError(f"no kit standard cells at {path} (PDK_ROOT {root!r})")
    return path


def deck_text(corner, name):
    """A deck template of benches/ with the corner's header, cells and the
    kit's standard cells after its title."""
    with open(os.path.join(BENCHES, name + ".sp")) as f:
        title, rest = f.read().split("\n", 1)
    return f"{title}\n{corner.includes()}.include {kit_cells()}\n{rest}"


def mismatch_pct(up_ua, dn_ua):
    """Up minus dn over their mean, in percent."""
    if not (up_ua > 0 and dn_ua > 0):
        raise SimError(f"pump currents up {up_ua} uA, dn {dn_ua} uA: a side is off")
    return 200.0 * (up_ua - dn_ua) / (up_ua + dn_ua)


def static_offset_ps(d0_ps, q_fc, icp_ua):
    """The fb-minus-ref delay at which the net charge a cycle is zero.

    The run's own delay d0 gave q (positive into out, so up-heavy); each ps
    that fb lags adds icp x 1 ps of up charge.
    """
    if not icp_ua > 0:
        raise SimError(f"pump current {icp_ua} uA")
    return d0_ps - q_fc * 1e3 / icp_ua


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or any(math.isnan(v) for v in values):
        raise SimError(f"no worst of {values}")
    return max(values, key=abs)


def body(corner):
    got = {}
    for name in DECKS:
        figures, _ = run(os.path.join(corner.dir, name), name + ".sp", deck_text(corner, name))
        got.update(figures)
    need(got, *ENABLE, "idd_off_ua", "idd_idle_ua")
    out = {name: got[name] for name in got if name.split("_")[0] in RELAYED}

    # MISMATCH AND ICP.R
    for level in LEVELS:
        up, dn = need(got, f"icp_up_{level}_ua", f"icp_dn_{level}_ua")
        out[f"mismatch_{level}_pct"] = mismatch_pct(up, dn)
    out["mismatch_pct"] = abs(worst(out[f"mismatch_{level}_pct"] for level in LEVELS))
    up, dn, r_kohm = need(got, "icp_up_mid_ua", "icp_dn_mid_ua", "r_lpf_kohm")
    out["icp_mid_ua"] = (up + dn) / 2
    out["icp_r_v"] = out["icp_mid_ua"] * r_kohm * 1e-3

    # STATIC OFFSET FROM THE CHARGE BALANCE
    for level in LEVELS:
        up, dn, d0, q = need(got, f"icp_up_{level}_ua", f"icp_dn_{level}_ua",
                             f"d0_{level}_ps", f"qnet_{level}_fc")
        out[f"offset_{level}_ps"] = static_offset_ps(d0, q, (up + dn) / 2)
    out["offset_max_ps"] = abs(worst(out[f"offset_{level}_ps"] for level in LEVELS))

    # RESET PULSE
    ton = need(got, *[f"ton_{side}_{level}_ns" for side in ("up", "dn") for level in LEVELS])
    out["pfd_ton_ns"] = max(ton)
    out["pfd_ton_min_ns"] = min(ton)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    out["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    report(out)


if __name__ == "__main__":
    main(body)
