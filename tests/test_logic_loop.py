import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
from olas_loop import (LOCK_OFFSET, PARAMS, CodeTable, Conditions, FbModel, allowed_counts,  # noqa: E402
                       check_search, level_at, narrowest, pull_in_code, pulses, search_duration,
                       search_landings)

sys.path.insert(0, os.path.join(ROOT, "model"))
import olas_model  # noqa: E402

# f = 4000 - 60 code + 300 (vctrl - 0.9) MHz
TABLE = CodeTable(os.path.join(ROOT, "tests", "cases", "logic_code_table.txt"))
F_REF = 125e6                  # code 0 at vmid is exactly 32 x 125 MHz
SEARCH, CLOSE = 3, 4


# CODE TABLE

def test_table_window_and_frequency():
    assert TABLE.vmid == pytest.approx(0.9)
    assert TABLE.vdd == pytest.approx(1.8)
    assert TABLE.freq(2, 0.9) == pytest.approx(3880e6)
    assert TABLE.freq(2, 1.4) == pytest.approx(4030e6)


def test_vctrl_for_inside_and_outside():
    assert TABLE.vctrl_for(1, 3970e6) == pytest.approx(1.0)
    assert TABLE.vctrl_for(1, 4200e6) is None
    assert TABLE.vctrl_for(1, 3700e6) is None


# WINDOW COUNTS

def test_allowed_counts_exact_ratio():
    assert allowed_counts(TABLE, 0, 128, F_REF) == {128}
    assert allowed_counts(TABLE, 0, 64, F_REF) == {64}


def test_allowed_counts_fraction():
    # code 1: 128 x 3940 / 4000 = 126.08
    assert allowed_counts(TABLE, 1, 128, F_REF) == {126, 127}


# SEARCH DURATION

def test_duration_in_reference_cycles():
    states = [(0.0, 0), (1.0e-6, SEARCH), (5.6e-6, CLOSE), (6.0e-6, 5)]
    assert search_duration(states, 8e-9, SEARCH, CLOSE) == pytest.approx(575.0)


def test_duration_takes_the_last_search_start():
    states = [(0.0, SEARCH), (1.0e-6, 6), (2.0e-6, SEARCH), (6.416e-6, CLOSE)]
    assert search_duration(states, 8e-9, SEARCH, CLOSE) == pytest.approx(552.0)


def test_duration_without_close_raises():
    with pytest.raises(ValueError):
        search_duration([(0.0, SEARCH), (1e-6, 5)], 8e-9, SEARCH, CLOSE)


def test_duration_out_of_order_raises():
    with pytest.raises(ValueError):
        search_duration([(2e-6, SEARCH), (1e-6, CLOSE)], 8e-9, SEARCH, CLOSE)


# SEARCH AGAINST THE MODEL

def model_run(f_ref):
    """Decisions and result of the model's search on floor counts, and its cycles."""
    decisions = []

    def count(code, window):
        n = olas_model.window_count(TABLE.freq(code, TABLE.vmid), f_ref, window, PARAMS["N_DIV"])
        decisions.append((code, window, n))
        return n

    result = olas_model.band_search(count, PARAMS)
    cycles = sum(window + PARAMS["W_GAP"] for _, window, _ in decisions)
    return decisions, result, cycles


def test_search_matching_the_model_is_clean():
    f_ref = 3925e6 / 32                 # between codes 1 and 2
    decisions, result, cycles = model_run(f_ref)
    assert len(decisions) == 5 and cycles == 552
    assert check_search(decisions, result, TABLE, f_ref, cycles) == []


def test_search_wrong_code_is_a_fault():
    f_ref = 3925e6 / 32
    decisions, (code, fail), cycles = model_run(f_ref)
    faults = check_search(decisions, (code + 1, fail), TABLE, f_ref, cycles)
    assert len(faults) == 1 and "model on the same counts" in faults[0]


def test_search_count_off_by_one_is_a_fault():
    f_ref = 4000e6 / 32                  # the fifth window, on code 0, counts exactly 128
    decisions, result, cycles = model_run(f_ref)
    code, window, count = decisions[-1]
    assert (code, window, count) == (0, 128, 128)
    decisions[-1] = (code, window, count + 1)
    faults = check_search(decisions, result, TABLE, f_ref, cycles)
    assert any("counted 129" in fault for fault in faults)


def test_search_count_doubled_is_a_fault():
    f_ref = 3925e6 / 32
    decisions, result, cycles = model_run(f_ref)
    code, window, count = decisions[2]
    decisions[2] = (code, window, 2 * count)
    assert any(f"counted {2 * count}" in fault for fault in check_search(decisions, result, TABLE, f_ref, cycles))


def test_search_count_rounded_up_is_allowed():
    f_ref = 3925e6 / 32
    decisions, result, cycles = model_run(f_ref)
    code, window, count = decisions[0]   # code 8 over 64: 57.40, so 57 or 58
    assert (code, window, count) == (8, 64, 57)
    decisions[0] = (code, window, 58)
    assert check_search(decisions, result, TABLE, f_ref, cycles) == []


def test_search_duration_three_cycles_off_is_a_fault():
    f_ref = 3925e6 / 32
    decisions, result, cycles = model_run(f_ref)
    assert check_search(decisions, result, TABLE, f_ref, cycles + 2) == []
    assert len(check_search(decisions, result, TABLE, f_ref, cycles + 3)) == 1
    assert len(check_search(decisions, result, TABLE, f_ref, cycles - 3)) == 1


def test_search_ending_on_code_15_is_shorter():
    f_ref = TABLE.freq(15, TABLE.vmid) / 32
    decisions, result, cycles = model_run(f_ref)
    assert result == (15, False) and len(decisions) == 4 and cycles == 416
    assert check_search(decisions, result, TABLE, f_ref, 416) == []
    assert len(check_search(decisions, result, TABLE, f_ref, 552)) == 1


def test_search_skipping_the_fifth_window_is_a_fault():
    f_ref = 3925e6 / 32
    decisions, result, cycles = model_run(f_ref)
    faults = check_search(decisions[:4], result, TABLE, f_ref, cycles - 136)
    assert any("after the logic stopped" in fault for fault in faults)


def test_search_with_no_decisions_raises():
    with pytest.raises(ValueError):
        check_search([], (0, False), TABLE, F_REF, 552)


# LANDINGS AND OVERRIDES

def test_landing_single_code():
    # code 1 counts 128 or 129 (3940 MHz), code 2 126 or 127: code 1 is nearer whatever the phase
    assert search_landings(TABLE, 3925e6 / 32) == {1}


def test_landing_either_code():
    # code 1 counts 128 or 129 (3940 MHz), code 2 127 or 128 (3880 MHz)
    assert search_landings(TABLE, 3910e6 / 32) == {1, 2}


def test_pull_in_code_farthest_with_margin():
    # 3800 MHz: code 1 reaches it at 0.433 V, 140 MHz from vmid; code 5 at 1.233 V, 100 MHz
    assert pull_in_code(TABLE, 3800e6) == 1
    assert pull_in_code(TABLE, 3800e6, margin=0.05) == 5
    assert pull_in_code(TABLE, 4100e6) == 0


def test_pull_in_code_out_of_reach_raises():
    with pytest.raises(ValueError):
        pull_in_code(TABLE, 4200e6)


# PULSES

RECORD = [(0.0, 0), (1.0, 1), (3.0, 0), (3.5, 1), (10.0, 0), (14.0, 1)]


def test_pulses_between_edges():
    assert pulses(RECORD) == [(1.0, 2.0, 1), (3.0, 0.5, 0), (3.5, 6.5, 1), (10.0, 4.0, 0)]


def test_narrowest_either_order():
    assert narrowest(RECORD, 1) == (2.0, 1.0)
    assert narrowest(RECORD, 0) == (0.5, 3.0)
    reversed_widths = [(0.0, 0), (1.0, 1), (7.5, 0), (8.0, 1), (10.0, 0)]
    assert narrowest(reversed_widths, 1) == (2.0, 8.0)
    assert narrowest(reversed_widths, 0) == (0.5, 7.5)


def test_first_level_is_not_a_pulse():
    assert pulses([(0.0, 1), (0.1, 0), (5.0, 1)]) == [(0.1, 4.9, 0)]
    assert narrowest([(0.0, 1), (0.1, 0)], 1) is None


def test_repeated_level_is_not_an_edge():
    assert pulses([(0.0, 0), (1.0, 1), (2.0, 1), (4.0, 0), (5.0, 1)]) == [(1.0, 3.0, 1), (4.0, 1.0, 0)]


def test_pulses_unknown_level_raises():
    with pytest.raises(ValueError):
        pulses([(0.0, 0), (1.0, -1), (2.0, 1)])


def test_pulses_out_of_order_raises():
    with pytest.raises(ValueError):
        pulses([(0.0, 0), (2.0, 1), (1.0, 0)])


def test_level_at():
    assert level_at(RECORD, 3.2) == 0
    assert level_at(RECORD, 3.5) == 1
    with pytest.raises(ValueError):
        level_at(RECORD, -1.0)


# FB EDGES

def edges(model, conds, count, t=0.0):
    times, n = [t], 0
    for _ in range(count):
        cond = conds(times[-1]) if callable(conds) else conds
        times.append(model.next_edge(times[-1], n, cond))
        n += 1
    return times


def test_hold_runs_at_vmid():
    times = edges(FbModel(TABLE), Conditions(True, False, 2, None), 100)
    assert times[-1] == pytest.approx(100 * 32 / 3880e6, rel=1e-12)


def close_on(model, code, period, count, pump=6, epsilon=0.0, t_close=None):
    """fb held at vmid for 10 edges, then closed on a reference of `period`."""
    times = edges(model, Conditions(True, False, code, None, icp_code=pump), 10, t=3.3e-9)
    t_close = times[-1]
    return t_close, edges(model, Conditions(False, True, code, (0.0, period), epsilon, pump),
                          count, t=t_close)


def test_locking_aligns_on_the_reference():
    period = 32 / 3970e6                 # code 1 at 1.0 V
    model = FbModel(TABLE)
    t_close, times = close_on(model, 1, period, 3000)
    assert model.mode == "closed" and model.settled
    phase_end = (times[-1] - LOCK_OFFSET) / period
    assert phase_end == pytest.approx(round(phase_end), abs=1e-4)
    assert times[-1] - times[-2] == pytest.approx(period, rel=1e-9)
    # the loop pulls fb onto a reference edge: within a cycle of where it closed, no slip
    assert abs((phase_end - (t_close - LOCK_OFFSET) / period) - 3000) < 1


def test_first_closed_edge_follows_the_held_period():
    period = 32 / 3970e6
    model = FbModel(TABLE)
    t_close, times = close_on(model, 1, period, 2)
    assert times[1] - t_close == pytest.approx(32 / 3940e6, abs=2e-12)


def test_pump_code_sets_the_current_and_kvco_the_slope():
    period = 32 / 3970e6
    for pump, icp in ((0, 20e-6), (6, 140e-6), (15, 320e-6)):
        model = FbModel(TABLE)
        close_on(model, 1, period, 5, pump=pump)
        assert model.run["icp"] == pytest.approx(icp)
        assert model.run["kvco"] == pytest.approx(300e6)
        # held at 3940 MHz against a 3970 MHz target: the VCO starts 30 MHz slow
        assert model.run["df0"] == pytest.approx(-30e6, rel=1e-6)


def test_weak_pump_slips_where_the_default_holds():
    # code 1 held at 3940 MHz, target 3800 MHz: 140 MHz to pull in
    period = 32 / 3800e6
    gained = {}
    for pump in (0, 6):
        model = FbModel(TABLE)
        t_close, times = close_on(model, 1, period, 4000, pump=pump)
        assert model.settled
        gained[pump] = 4000 - round((times[-1] - t_close) / period)
        assert model.runs[-1][2] == gained[pump]
    assert gained[6] == 0
    assert gained[0] >= 2


def test_locking_with_error_drifts_at_that_rate():
    period = 32 / 3970e6
    model = FbModel(TABLE)
    _, times = close_on(model, 1, period, 40000, epsilon=1e-3)
    drift = (times[-1] - times[-20001]) / 20000
    assert drift == pytest.approx(period / 1.001, rel=1e-9)


def test_pump_code_change_while_locked_keeps_the_phase():
    period = 32 / 3970e6
    model = FbModel(TABLE)
    _, times = close_on(model, 1, period, 3000)
    changed = edges(model, Conditions(False, True, 1, (0.0, period), icp_code=11), 2000, t=times[-1])
    assert model.run["icp"] == pytest.approx(240e-6)
    phases = [(t - LOCK_OFFSET) / period for t in changed]
    assert max(abs(p - round(p)) for p in phases) < 0.01
    assert round(phases[-1]) - round(phases[0]) == 2000


def test_target_above_the_window_runs_to_the_top_rail():
    period = 32 / 4400e6                 # above code 3's 3970 MHz at 1.4 V
    model = FbModel(TABLE)
    times = edges(model, Conditions(False, True, 3, (0.0, period)), 2000, t=1e-9)
    assert model.mode == "rail" and model.vctrl == pytest.approx(TABLE.vdd, abs=1e-3)
    assert times[-1] - times[-2] == pytest.approx(32 / 3970e6, rel=1e-6)


def test_stopped_reference_runs_to_ground():
    model = FbModel(TABLE)
    edges(model, Conditions(False, True, 3, None), 2000, t=1e-9)
    assert model.mode == "rail" and model.vctrl == pytest.approx(0.0, abs=1e-3)
