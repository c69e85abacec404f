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
TAU_LOCK = 0.25e-6             # phase settling of the closed loop (vctrl settles in about 1 us)
TAU_RAIL = 0.3e-6              # vctrl running to a rail
LOCK_OFFSET = 3e-12            # static fb lag behind the reference in lock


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


# FB EDGES

class Conditions:
    """What the fb source sees at an fb edge."""

    def __init__(self, hold, closed, code, ref=None, epsilon=0.0):
        self.hold = hold            # hold asserted: vctrl at vmid
        self.closed = closed        # pump on and hold off: the loop acts
        self.code = code
        self.ref = ref              # (first rising edge at the PFD, period) in s, or None when stopped
        self.epsilon = epsilon      # relative error forced on the locked fb frequency

    def key(self):
        return (self.hold, self.closed, self.code, self.ref, self.epsilon)


class FbModel:
    """Rising-edge times of fb from the VCO's code table and the bench's loop.

    With hold, or the pump off, vctrl sits at vmid. Closed on a running
    reference with a target inside the code's window, the fb phase settles on
    the reference's as a critically damped type-2 loop does (time constant
    TAU_LOCK), LOCK_OFFSET behind it. The phase detector pairs fb's first edge
    after closing with the next reference edge, so the loop pulls fb back by
    up to one cycle. With the target outside the window vctrl runs first-order
    to the nearer rail and fb stays off frequency; with the reference stopped
    the pump runs vctrl down to 0 V.
    """

    def __init__(self, table):
        self.table = table
        self.key = None
        self.mode = None
        self.f_last = None
        self.vctrl = table.vmid

    def restart(self):
        self.key = None
        self.f_last = None
        self.vctrl = self.table.vmid

    def next_edge(self, t, n, cond):
        """Time of rising edge n + 1, edge n being at t (s)."""
        if cond.key() != self.key:
            self._enter(t, n, cond)
        if self.mode == "locking":
            t_next = self._locking_edge(n + 1)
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
        self.mode = "locking"
        self.vctrl = v_lock
        self.ref_start = t_ref + LOCK_OFFSET
        self.f_target = f_target
        f_now = self.f_last if self.f_last else table.freq(cond.code, table.vmid) / N_DIV
        error = n - self._target_phase(t)
        self.k = math.floor(error)
        self.e0 = error - self.k
        self.d0 = f_now - f_target

    def _target_phase(self, t):
        return (t - self.ref_start) * self.f_target

    def _phase_error(self, s):
        return (self.e0 + (self.d0 + self.e0 / TAU_LOCK) * s) * math.exp(-s / TAU_LOCK)

    def _locking_edge(self, m):
        t = self.t0 + (m - self.n0) / self.f_target
        for _ in range(4):
            t = self.ref_start + (m - self.k - self._phase_error(t - self.t0)) / self.f_target
        return t


# MEASUREMENTS

def allowed_counts(table, code, window, f_ref):
    """Counts a window of `window` reference cycles may give for the code at
    vmid: floor and ceil of the exact ratio, fb's phase deciding between them."""
    x = window * table.freq(code, table.vmid) / (N_DIV * f_ref)
    low = math.floor(x + 1e-9)
    return {low, math.ceil(x - 1e-9)}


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
