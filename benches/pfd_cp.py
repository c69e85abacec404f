import math
import os
import resource

from olas_spice import SimError, main, need, report, run

BENCHES = os.path.dirname(os.path.abspath(__file__))
DECKS = ("pfd_cp_dc", "pfd_cp_edges", "pfd_cp_dump", "pfd_cp_hold", "pfd_cp_enable",
         "pfd_cp_range")
LEVELS = ("lo", "mid", "hi")   # out at 0.4 V, vmid, vdd - 0.4 V
RELAYED = ("icp", "icp15", "ton", "d0", "qnet", "qfix15", "dump", "dump15", "leak",
           "hold", "pfdcp", "r", "iref", "idd", "en", "range")  # the decks' own figures, by first word
INNER = 0.6        # the line is fitted to |fb lag| <= 0.6 periods
LINEARITY = 0.05   # of the line's charge over one period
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


def fit_line(points, inner=INNER):
    """Mean phase, mean charge and slope (charge a period) of the points with |x| <= inner."""
    fit = [(x, q) for x, q in points if abs(x) <= inner]
    if len(fit) < 3:
        raise SimError(f"fewer than 3 points within {inner} periods of zero: {points}")
    mean_x = sum(x for x, _ in fit) / len(fit)
    mean_q = sum(q for _, q in fit) / len(fit)
    slope = (sum((x - mean_x) * (q - mean_q) for x, q in fit)
             / sum((x - mean_x) ** 2 for x, _ in fit))
    return mean_x, mean_q, slope


def linear_range_rad(points, inner=INNER, linearity=LINEARITY):
    """The PFD and pump's linear range in rad: the smaller side, fb lagging, fb leading.

    points are (x, q): the fb lag in reference periods and the net charge
    into out a cycle. Each side runs out from the point nearest zero while
    the charge rises with x and stays within linearity of the line's full
    scale (its charge over one period). The sweep must end past both edges.
    """
    points = sorted(points)
    xs = [x for x, _ in points]
    if any(math.isnan(v) for point in points for v in point) or len(set(xs)) != len(xs):
        raise SimError(f"phase sweep with a missing or repeated point: {points}")
    mean_x, mean_q, slope = fit_line(points, inner)
    if not slope > 0:
        raise SimError(f"net charge does not rise with the fb lag (slope {slope} a period)")

    def good(i):
        x, q = points[i]
        return abs(q - mean_q - slope * (x - mean_x)) <= linearity * slope

    centre = min(range(len(points)), key=lambda i: abs(xs[i]))
    if not good(centre):
        raise SimError(f"the point nearest zero is off the line: {points[centre]}")
    sides = []
    for step in (1, -1):
        i = centre
        while 0 <= i + step < len(points) and good(i + step) \
                and (points[i + step][1] - points[i][1]) * step > 0:
            i += step
        if not 0 <= i + step < len(points):
            raise SimError(f"the sweep ends at {xs[i]} periods inside the linear range")
        sides.append(abs(xs[i]) * 2 * math.pi)
    return min(sides), sides[0], sides[1]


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

    # LINEAR RANGE
    count, per_ns = need(got, "range_points", "range_per_ns")
    points = [tuple(need(got, f"range_x_{k}", f"range_fc_{k}")) for k in range(int(count))]
    out["linear_range_rad"], out["linear_range_up_rad"], out["linear_range_dn_rad"] = \
        linear_range_rad(points)
    out["range_icp_ua"] = fit_line(points)[2] / per_ns

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    out["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    report(out)


if __name__ == "__main__":
    main(body)
