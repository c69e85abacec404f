import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import olas_model  # noqa: E402

PARAMS = olas_model.rtl_params()
N_DIV = PARAMS["N_DIV"]
WINDOW_MARGIN_V = 0.4          # vctrl window: 0.4 V to vdd - 0.4 V
TAU_RAIL = 0.3e-6              # vctrl running to a rail
LOCK_OFFSET = 3e-12            # static fb lag behind the reference in lock
ICP_STEP = 20e-6               # Icp = 20 uA x (pump code + 1)
T_ON = 0.37e-9                 # PFD reset pulse, as the pfd_cp bench measures it at tt
KVCO_SPAN = 0.1                # V either side of the lock point for the table's slope
RUN_CYCLES = 2000              # first length of a phase transient, reference cycles
RUN_CYCLES_MAX = 64000
SETTLED = 0.5e-12              # last 20 offsets within this of the last one
PULL_IN_MARGIN = 0.02          # V inside the window for an override far from the target


# VCO CODE TABLE

class CodeTable:
    def __init__(self, path):
        self.path = path
        self.vcs, self.f = olas_model.read_code_table(path)
        self.low, self.high = float(self.vcs[0]), float(self.vcs[-1])
        self.vmid = (self.low + self.high) / 2
        self.vdd = self.high + WINDOW_MARGIN_V

    def freq(self, code, vctrl):
        return olas_model.vco_frequency((self.vcs, self.f), code, vctrl)

    def vctrl_for(self, code, f_vco):
        """vctrl at which the code runs at f_vco, or None outside the window."""
        row = self.f[code]
        if not row[0] <= f_vco <= row[-1]:
            return None
        return float(np.interp(f_vco, row, self.vcs))

    def kvco(self, code, vctrl):
        """Slope of the code's tuning curve about vctrl, Hz/V."""
        low = max(self.low, vctrl - KVCO_SPAN)
        high = min(self.high, vctrl + KVCO_SPAN)
        return (self.freq(code, high) - self.freq(code, low)) / (high - low)


def pump_current(code):
    return ICP_STEP * (code + 1)


# FB EDGES

class Conditions:
    """What the fb source sees at an fb edge."""

    def __init__(self, hold, closed, code, ref=None, epsilon=0.0, icp_code=6):
        self.hold = hold            # hold asserted: vctrl at vmid
        self.closed = closed        # pump on and hold off: the loop acts
        self.code = code
        self.ref = ref              # (first rising edge at the PFD, period) in s, or None when stopped
        self.epsilon = epsilon      # relative error forced on the locked fb frequency
        self.icp_code = icp_code    # pump code on icp

    def key(self):
        return (self.hold, self.closed, self.code, self.ref, self.epsilon, self.icp_code)


class FbModel:
    """Rising-edge times of fb from the VCO's code table and the model's loop.

    With hold, or the pump off, vctrl sits at vmid. Closed on a running
    reference with a target inside the code's window, fb's edges come from
    the model's phase transient (olas_model.phase_transient) with Icp from the
    pump code, the model's filter, the table's Kvco at the lock point and the
    code's frequency at the vctrl where the loop closes; the reference at the PFD is
    taken LOCK_OFFSET late. Once the transient has settled, fb runs on at the
    target. With the target outside the window vctrl runs first-order to the
    nearer rail and fb stays off frequency; with the reference stopped the
    pump runs vctrl down to 0 V.
    """

    def __init__(self, table, loop_filter=None):
        self.table = table
        self.filter = loop_filter or {name: olas_model.DESIGN[name] for name in ("r", "c1", "c2")}
        self.key = None
        self.mode = None
        self.f_last = None
        self.vctrl = table.vmid
        self.runs = []              # (pump code, df0 in Hz, fb edges less reference edges, settled) a transient

    def restart(self):
        self.key = None
        self.f_last = None
        self.vctrl = self.table.vmid

    def next_edge(self, t, n, cond):
        """Time of rising edge n + 1, edge n being at t (s)."""
        if cond.key() != self.key:
            self._enter(t, n, cond)
        if self.mode == "closed":
            t_next = self._closed_edge(n + 1)
        elif self.mode == "steady":
            t_next = self.t0 + (n + 1 - self.n0) / self.f_steady
        else:
            s = t - self.t0
            self.vctrl = self.rail + (self.v0 - self.rail) * math.exp(-s / TAU_RAIL)
            t_next = t + N_DIV / self.table.freq(cond.code, self.vctrl)
        self.f_last = 1.0 / (t_next - t)
        return t_next

    def _enter(self, t, n, cond):
        table = self.table
        self.key = cond.key()
        self.t0, self.n0 = t, n
        if cond.hold or not cond.closed:
            self.mode = "steady"
            self.vctrl = table.vmid
            self.f_steady = table.freq(cond.code, table.vmid) / N_DIV
            return
        if cond.ref is None:
            self.mode, self.v0, self.rail = "rail", self.vctrl, 0.0
            return
        t_ref, period = cond.ref
        f_target = (1.0 + cond.epsilon) / period
        v_lock = table.vctrl_for(cond.code, f_target * N_DIV)
        if v_lock is None:
            high = f_target * N_DIV > table.freq(cond.code, table.high)
            self.mode, self.v0, self.rail = "rail", self.vctrl, (table.vdd if high else 0.0)
            return

        # The code may have changed with the loop closing, so the VCO starts from the new code at
        # the present vctrl. The transient starts on the reference edge before fb's next VCO
        # crossing (its edge less the divider's delay). Its first fb edge is edge n + 1, or edge n
        # again when the VCO, running faster than the reference, crosses twice in that period.
        self.mode = "closed"
        f_now = table.freq(cond.code, self.vctrl) / N_DIV
        self.vctrl = v_lock
        crossing = t + 1.0 / f_now - olas_model.T_DIV
        grid = t_ref + LOCK_OFFSET
        start = grid + math.floor((crossing - grid) / period) * period
        theta0 = (crossing - start) * f_now
        first = n + 1
        if theta0 >= 1.0:
            theta0 -= 1.0
            first = n
        self.run = dict(icp=pump_current(cond.icp_code), kvco=table.kvco(cond.code, v_lock),
                        fref=f_target, df0=N_DIV * (f_now - f_target), theta0=theta0)
        self.run_start, self.run_n = start, first
        self.run_code = cond.icp_code
        self.runs.append(None)
        self._transient(RUN_CYCLES)

    def _transient(self, cycles):
        run = self.run
        f = self.filter
        times, offsets, fb = olas_model.phase_transient(
            run["icp"], run["icp"], f["r"], f["c1"], f["c2"], run["kvco"], N_DIV, run["fref"],
            olas_model.T_DIV, T_ON, run["df0"], run["theta0"], cycles)
        self.fb_times = self.run_start + fb
        self.cycles = cycles
        self.settled = bool(np.max(np.abs(offsets[-20:] - offsets[-1])) <= SETTLED)
        self.runs[-1] = (self.run_code, run["df0"], len(fb) - len(times), self.settled)

    def _closed_edge(self, m):
        index = m - self.run_n
        while index >= len(self.fb_times) and not self.settled and self.cycles < RUN_CYCLES_MAX:
            self._transient(min(4 * self.cycles, RUN_CYCLES_MAX))
        if index < len(self.fb_times):
            return float(self.fb_times[index])
        last = len(self.fb_times) - 1
        return float(self.fb_times[last]) + (index - last) / self.run["fref"]


# MEASUREMENTS

def allowed_counts(table, code, window, f_ref):
    """Counts a window of `window` reference cycles may give for the code at
    vmid: floor and ceil of the exact ratio, fb's phase deciding between them."""
    x = window * table.freq(code, table.vmid) / (N_DIV * f_ref)
    low = math.floor(x + 1e-9)
    return {low, math.ceil(x - 1e-9)}


def search_landings(table, f_ref, params=PARAMS):
    """Codes the band search can close on at f_ref: the model's band_search
    over every choice of floor or ceil count in each window."""
    landings = set()
    for choice in range(32):
        calls = []

        def count(code, window):
            low, high = min(allowed_counts(table, code, window, f_ref)), max(allowed_counts(table, code, window, f_ref))
            pick = high if (choice >> len(calls)) & 1 else low
            calls.append(pick)
            return pick

        landings.add(olas_model.band_search(count, params)[0])
    return landings


def pull_in_code(table, f_vco, margin=PULL_IN_MARGIN):
    """The code farthest from f_vco at vmid whose window still reaches f_vco
    with `margin` volts to spare."""
    codes = [code for code in range(16)
             if (v := table.vctrl_for(code, f_vco)) is not None and table.low + margin <= v <= table.high - margin]
    if not codes:
        raise ValueError(f"no code reaches {f_vco / 1e6:.1f} MHz")
    return max(codes, key=lambda code: abs(table.freq(code, table.vmid) - f_vco))


def search_duration(states, ref_period, search_state, close_state):
    """Reference cycles from the last entry to the search state to the next
    entry to the closing state; states are (time in s, state) in time order."""
    start = end = None
    for i, (t, state) in enumerate(states):
        if i and t < states[i - 1][0]:
            raise ValueError("state record out of time order")
        if state == search_state:
            start, end = t, None
        elif state == close_state and start is not None and end is None:
            end = t
    if start is None or end is None:
        raise ValueError("no search followed by a close in the state record")
    return (end - start) / ref_period


def check_search(decisions, result, table, f_ref, cycles, params=PARAMS):
    """Faults of one band search, as text.

    decisions: (trial code, window, count) in the order the logic ran them;
    result: (code, search_fail) that the logic closed on; cycles: its
    duration in reference cycles. The choice is set against the model's
    band_search on the same counts.
    """
    if not decisions:
        raise ValueError("no window decisions recorded")
    faults = []
    for code, window, count in decisions:
        allowed = allowed_counts(table, code, window, f_ref)
        if count not in allowed:
            faults.append(f"code {code} over {window} cycles counted {count}, expected {sorted(allowed)}")

    calls = []

    def count(code, window):
        if len(calls) == len(decisions):
            raise LookupError(f"the model measures code {code} over {window} cycles after the logic stopped")
        logic_code, logic_window, logic_count = decisions[len(calls)]
        if (code, window) != (logic_code, logic_window):
            raise LookupError(f"window {len(calls) + 1}: the model measures code {code} over {window} "
                              f"cycles, the logic code {logic_code} over {logic_window}")
        calls.append(window)
        return logic_count

    try:
        expected = olas_model.band_search(count, params)
    except LookupError as missing:
        faults.append(str(missing))
        expected = None
    if expected is not None and tuple(expected) != tuple(result):
        faults.append(f"logic chose code {result[0]} fail {int(result[1])}, "
                      f"model on the same counts {expected[0]} fail {int(expected[1])}")
    if expected is not None and len(calls) != len(decisions):
        faults.append(f"the logic ran {len(decisions)} windows, the model {len(calls)}")
    if expected is not None:
        model_cycles = sum(window + params["W_GAP"] for window in calls)
        if abs(cycles - model_cycles) > 2:
            faults.append(f"search took {cycles:.1f} reference cycles, the model's {model_cycles}")
    return faults


def pulses(transitions):
    """Whole pulses of a signal from its (time, value) record, the first entry
    being its level when the record began: a list of (start, width, value)."""
    edges, level, last = [], None, None
    for t, value in transitions:
        if value not in (0, 1):
            raise ValueError(f"unknown level at {t}")
        if last is not None and t < last:
            raise ValueError("transitions out of time order")
        last = t
        if level is None:
            level = value
        elif value != level:
            edges.append((t, value))
            level = value
    return [(t0, t1 - t0, v0) for (t0, v0), (t1, _) in zip(edges, edges[1:])]


def narrowest(transitions, value):
    """Narrowest pulse at `value`, as (width, start), or None if there is none."""
    widths = [(width, start) for start, width, level in pulses(transitions) if level == value]
    return min(widths) if widths else None


def level_at(transitions, t):
    """Level of a recorded signal at time t, from its (time, value) record."""
    value = None
    for time, level in transitions:
        if time > t:
            break
        value = level
    if value is None:
        raise ValueError(f"no record at or before {t}")
    return value
