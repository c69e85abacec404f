import os
from dataclasses import dataclass, field

from olas_loop import N_DIV, PARAMS, ROOT, CodeTable, pull_in_code

TABLES = {corner: os.path.join(ROOT, "tests", "cases", f"vco_codes_{corner}.txt")
          for corner in ("tt", "ss", "ff")}
F_REF_A = 120e6
F_REF_B = 125e6
SWITCH_OFFSETS_PS = (0, 100, 200, 300, 400, 500)
BOUNDARY_MARGIN = 0.01          # count fraction beyond the window, so the count is certain
PUMP_RESET = 6                  # pump code after reset


@dataclass
class Case:
    name: str
    kind: str
    corner: str = "tt"
    f_ref_a: float = F_REF_A
    f_ref_b: float = F_REF_B
    options: dict = field(default_factory=dict)


def trial_window(code):
    """Window over which the search decides on a trial code: bits 3 and 2
    coarse, bits 1 and 0 fine."""
    lowest = code & -code
    return PARAMS["W_COARSE"] if lowest >= 4 else PARAMS["W_FINE"]


def reference_for(table, code, count):
    """Reference frequency at which the code counts `count` over its trial window."""
    return trial_window(code) * table.freq(code, table.vmid) / (N_DIV * count)


def pull_in_reference(table):
    """The reference, of the two, whose farthest reachable code lies farthest off at vmid."""
    def distance(f_ref):
        code = pull_in_code(table, N_DIV * f_ref)
        return abs(table.freq(code, table.vmid) - N_DIV * f_ref)
    return max((F_REF_A, F_REF_B), key=distance)


def cases():
    tt = CodeTable(TABLES["tt"])
    pull_in_ref = pull_in_reference(tt)
    fine = PARAMS["W_FINE"]
    out = []

    # BAND SEARCH
    for code in range(1, 16):
        window = trial_window(code)
        out.append(Case(f"boundary_{code:02d}_kept", "search",
                        f_ref_a=reference_for(tt, code, window + BOUNDARY_MARGIN),
                        options={"code": code, "side": "kept"}))
        out.append(Case(f"boundary_{code:02d}_rejected", "search",
                        f_ref_a=reference_for(tt, code, window - 1 - BOUNDARY_MARGIN),
                        options={"code": code, "side": "rejected"}))
    out.append(Case("end_code_0", "search",
                    f_ref_a=tt.freq(0, tt.vmid) * fine / (N_DIV * (fine + BOUNDARY_MARGIN)),
                    options={"expect": (0, False)}))
    out.append(Case("end_code_15", "search",
                    f_ref_a=tt.freq(15, tt.vmid) / N_DIV,
                    options={"expect": (15, False)}))
    out.append(Case("no_code_above", "no_bracket",
                    f_ref_a=tt.freq(0, tt.high) * 1.02 / N_DIV,
                    options={"expect": (0, True), "timeout": True}))
    out.append(Case("no_code_below", "no_bracket",
                    f_ref_a=tt.freq(15, tt.low) * 0.98 / N_DIV,
                    options={"expect": (15, True)}))

    # LOCK AND LOCK DETECT
    for corner in ("tt", "ss", "ff"):
        out.append(Case(f"lock_3840_{corner}", "lock", corner=corner))
        out.append(Case(f"lock_4000_{corner}", "lock", corner=corner, f_ref_a=F_REF_B))
    for name, epsilon in (("p1e3", 1e-3), ("m1e3", -1e-3), ("p5e3", 5e-3), ("m5e3", -5e-3)):
        out.append(Case(f"fb_off_{name}", "fb_off", options={"epsilon": epsilon}))
    out.append(Case("jitter_200ps", "jitter", options={"jitter": 200e-12}))
    out.append(Case("slip_auto_relock", "slip", options={"auto_relock": True}))
    out.append(Case("slip_no_relock", "slip", options={"auto_relock": False}))

    # REFERENCE LOSS AND SWITCH
    out.append(Case("ref_a_missing_from_reset", "ref_missing"))
    out.append(Case("ref_stops_locked", "ref_stop_locked"))
    out.append(Case("ref_stops_in_search", "ref_stop_search"))
    out.append(Case("switch_to_stopped_ref_b", "switch_stopped"))
    for offset in SWITCH_OFFSETS_PS:
        out.append(Case(f"switch_{offset:03d}ps", "switch",
                        options={"offset_ps": offset, "relock": offset == SWITCH_OFFSETS_PS[-1]}))

    # REGISTERS
    out.append(Case("bank_override", "override", options={"ready_delay_ns": 2500}))
    out.append(Case("override_in_close", "override_in_close"))
    out.append(Case("restart_locked", "restart"))
    out.append(Case("clear_loss_of_lock", "lol_clear"))
    out.append(Case("pump_code", "pump"))
    out.append(Case("pump_default_pull_in", "pump_gain", f_ref_a=pull_in_ref,
                    options={"pump": PUMP_RESET, "slips": False, "ready_delay_ns": 5000}))
    out.append(Case("pump_weak_pull_in", "pump_gain", f_ref_a=pull_in_ref,
                    options={"pump": 0, "slips": True, "ready_delay_ns": 5000}))
    out.append(Case("reset_in_search", "reset_search"))
    return out


CASE_NAMES = [case.name for case in cases()]
