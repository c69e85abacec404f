import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402
import olas_model  # noqa: E402
from olas_spice import SimError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T = loop.TREF
PARAMS = dict(icp=140e-6, r=9.6e3, c1=54.5e-12, c2=1.5e-12, kvco=300e6, n=32, fref=loop.FREF,
              t_div=0.45e-9)


# EDGE TIMES

def clock(edges_up, edges_down, t_end, step=5e-12, rise=40e-12, vdd=1.8):
    """A sampled clock with linear edges centred on the given times."""
    t = np.arange(0, t_end, step)
    v = np.zeros_like(t)
    for t_up in edges_up:
        v += np.clip((t - t_up) / rise + 0.5, 0, 1)
    for t_down in edges_down:
        v -= np.clip((t - t_down) / rise + 0.5, 0, 1)
    return t, vdd * v


def test_rising_edges_are_interpolated_between_samples():
    ups = [1.0123e-9, 9.0071e-9, 17.0004e-9]
    t, v = clock(ups, [5e-9, 13e-9], 20e-9)
    got = loop.rising_edges(t, v, 0.9)
    assert got == pytest.approx(ups, abs=1e-15)


def test_falling_edges_are_not_rising_ones():
    t, v = clock([1e-9], [5e-9], 8e-9)
    assert len(loop.rising_edges(t, v, 0.9)) == 1
    assert len(loop.rising_edges(t, 1.8 - v, 0.9)) == 1
    assert loop.rising_edges(t, 1.8 - v, 0.9)[0] == pytest.approx(5e-9, abs=1e-15)


# PAIRING REF AND FB EDGES

def test_offsets_pair_edge_k_with_edge_k():
    ref = np.arange(10) * T + 40e-9
    fb = ref + np.linspace(30e-12, -20e-12, 10)
    times, offsets = loop.pair_offsets(ref, np.concatenate([[ref[0] - T + 1e-12], fb]), 35e-9)
    assert offsets == pytest.approx(np.linspace(30e-12, -20e-12, 10), abs=1e-18)
    assert times[0] == ref[0]


def test_a_slipped_cycle_raises():
    ref = np.arange(12) * T
    fb = ref + 0.3e-9
    fb[6:] += T * 0.4 * np.arange(1, 7) / 3       # fb walks away and loses a cycle
    fb = np.delete(fb, 8)
    with pytest.raises(SimError, match="slipped"):
        loop.pair_offsets(ref, fb, -1e-9)


def test_a_missing_fb_edge_raises():
    ref = np.arange(12) * T
    fb = np.delete(ref + 0.1e-9, 5)
    with pytest.raises(SimError):
        loop.pair_offsets(ref, fb, -1e-9)


def test_fb_that_stops_raises():
    ref = np.arange(12) * T
    with pytest.raises(SimError, match="stops"):
        loop.pair_offsets(ref, ref[:4] + 1e-11, -1e-9)


# LOCK ERROR AGAINST THE SETTLED VALUE

def tail(final, amplitude, tau, n=200, noise=None):
    x = final + amplitude * np.exp(-np.arange(n) / tau)
    return x if noise is None else x + noise


def test_a_decaying_tail_finds_its_final_value():
    # 37 ps final, 2 ps left at cycle 120 and decaying with tau = 60 cycles:
    # the last window's mean alone would be 0.3 ps short
    x = tail(37e-12, 2e-12 * math.exp(120 / 60), 60, n=200)
    final, left = loop.final_stretch(x, tail=60)
    assert final == pytest.approx(37e-12, abs=0.01e-12)
    assert left < 0
    assert loop.lock_error(x, final) == pytest.approx(abs(x[-20] - 37e-12), rel=1e-3)


def test_a_tail_from_below_moves_the_other_way():
    x = tail(-12e-12, -2e-12 * math.exp(120 / 60), 60, n=200)
    final, left = loop.final_stretch(x, tail=60)
    assert final == pytest.approx(-12e-12, abs=0.01e-12)
    assert left > 0


def test_the_lock_error_is_the_distance_from_the_given_settled_value():
    x = np.full(60, 30e-12)
    x[-7] = 33e-12
    assert loop.lock_error(x, 30e-12) == pytest.approx(3e-12, abs=1e-18)
    assert loop.lock_error(x, 25e-12) == pytest.approx(8e-12, abs=1e-18)
    assert loop.lock_error(x, 35e-12) == pytest.approx(5e-12, abs=1e-18)
    # only the last window counts
    x[-21] = 90e-12
    assert loop.lock_error(x, 30e-12) == pytest.approx(3e-12, abs=1e-18)


def test_the_largest_distance_wherever_it_falls():
    # pairs that leave the window's mean alone: the largest first, then last
    early, late = np.full(60, 5e-12), np.full(60, 5e-12)
    early[[-20, -19, -2, -1]] += np.array([3, -3, -1, 1]) * 1e-12
    late[[-20, -19, -2, -1]] += np.array([1, -1, 3, -3]) * 1e-12
    for x in (early, late):
        final, left = loop.final_stretch(x, tail=60)
        assert final == pytest.approx(5e-12, abs=1e-18) and abs(left) < 1e-20
        assert loop.lock_error(x, final) == pytest.approx(3e-12, abs=1e-18)


def test_a_run_still_moving_shows_its_distance_and_what_is_left():
    # 30 ps decaying with tau = 60 cycles over 100 cycles: 5.7 ps at the
    # window's start and about 4 ps still to go by the run's own estimate
    x = tail(0.0, 30e-12, 60, n=100)
    assert loop.lock_error(x, 0.0) == pytest.approx(30e-12 * math.exp(-80 / 60), rel=1e-9)
    final, left = loop.final_stretch(x, tail=60)
    assert final == pytest.approx(0.0, abs=0.01e-12)
    assert left == pytest.approx(-x[-20:].mean(), rel=1e-3)


def test_too_short_or_garbled_offsets_raise():
    with pytest.raises(SimError):
        loop.final_stretch(np.zeros(30), tail=60)
    with pytest.raises(SimError):
        loop.lock_error(np.zeros(10), 0.0)
    with pytest.raises(SimError):
        loop.final_stretch(np.zeros(60), tail=0)
    x = np.zeros(60)
    x[-3] = np.nan
    with pytest.raises(SimError):
        loop.final_stretch(x, tail=60)
    with pytest.raises(SimError):
        loop.lock_error(x, 0.0)
    with pytest.raises(SimError):
        loop.lock_error(np.zeros(60), float("nan"))


def test_settle_time_counts_from_the_first_edge():
    times = np.arange(100) * T
    x = np.zeros(100)
    x[:40] = 20e-12
    x[30] = 0.0
    assert loop.settle_time(times, x, 0.0) == pytest.approx(40 * T)
    x[-1] = 6e-12
    assert loop.settle_time(times, x, 0.0) is None


def test_closed_loop_figures_name_their_reference():
    x = tail(32e-12, 3e-12, 30, n=120)
    run = dict(ref=np.arange(120) * T, offsets=x)
    got = loop.closed_loop_figures(run, 30.0, "t", offset0=30e-12)
    assert got["lock_err_run_t_vs_run0_ps"] == pytest.approx(2.0 + 3 * math.exp(-100 / 30), abs=0.01)
    assert got["lock_err_run_t_vs_own_ps"] == pytest.approx(3 * math.exp(-100 / 30), abs=0.01)
    assert got["final_vs_run0_run_t_ps"] == pytest.approx(2.0, abs=0.01)
    assert got["in_band_run_t"] == 1
    with pytest.raises(SimError, match="run 0"):
        loop.closed_loop_figures(run, 30.0, "t")
    own = loop.closed_loop_figures(run, 30.0, "a", against_run0=False)
    assert "lock_err_run_a_vs_run0_ps" not in own and own["in_band_run_a"] == 1


def test_the_slowest_mode_of_a_fast_sampled_loop_is_the_continuous_one():
    # with a reference far above the loop the sampled model is the
    # continuous loop: N C1 C2 R s^3 + N (C1 + C2) s^2 + Icp Kvco R C1 s + Icp Kvco = 0
    p = dict(PARAMS, fref=4e9, t_div=0.0)
    poly = [p["n"] * p["c1"] * p["c2"] * p["r"], p["n"] * (p["c1"] + p["c2"]),
            p["icp"] * p["kvco"] * p["r"] * p["c1"], p["icp"] * p["kvco"]]
    slow = max(r.real for r in np.roots(poly) if abs(r.imag) < 1)
    loop.TAIL_SPAN = (3000, 12000)
    try:
        got = loop.tail_cycles(p)
    finally:
        loop.TAIL_SPAN = (300, 900)
    assert got / p["fref"] == pytest.approx(-1 / slow, rel=0.02)


# COUNTING VCO PERIODS IN EVERY FB PERIOD

def divided(tank_period=0.25e-9, periods=(32,) * 12, delay=0.45e-9, jitter=0.0):
    tank = np.arange(sum(periods) + 40) * tank_period
    marks = np.concatenate([[0], np.cumsum(periods)])
    fb = tank[marks] + delay + jitter * np.sin(np.arange(len(marks)))
    return tank, fb


@pytest.mark.parametrize("delay", [0.45e-9, 0.5e-9, 0.25e-9 * 2])
def test_every_period_holds_32(delay):
    tank, fb = divided(delay=delay, jitter=2e-12)
    errors, counts = loop.count_errors(tank, fb)
    assert errors == 0 and np.all(counts == 32) and len(counts) == 12


def test_a_divide_by_31_period_counts():
    periods = [32] * 5 + [31] + [32] * 6
    tank, fb = divided(periods=periods, delay=0.5e-9, jitter=2e-12)
    errors, counts = loop.count_errors(tank, fb)
    assert errors == 1 and counts[5] == 31


def test_too_few_edges_to_count_raise():
    with pytest.raises(SimError):
        loop.count_errors(np.arange(10) * 0.25e-9, [0.1e-9])


# POWER

def test_mean_of_a_known_current():
    t = np.linspace(0, 16e-9, 3201)
    i = 2e-3 + 1e-3 * (np.sin(2 * np.pi * t / 4e-9) > 0)      # 2 mA plus 1 mA half the time
    assert loop.mean_over(t, i, 0.0, 16e-9) == pytest.approx(2.5e-3, rel=2e-3)
    assert loop.mean_over(t, i, 0.5e-9, 1.5e-9) == pytest.approx(3.0e-3, rel=1e-9)


def test_a_power_window_outside_the_run_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(SimError):
        loop.mean_over(t, np.ones(11), 0.5e-9, 2e-9)


# THE STEP AND ITS GAP TO THE MODEL

def model_run(step, before=4, after=16, scale=1.0, base=30e-12):
    _, off, _ = olas_model.step_response(step=step, cycles_before=before, cycles_after=after, **PARAMS)
    ref = np.arange(before + after) * T + np.where(np.arange(before + after) >= before, step, 0.0)
    return ref, base + scale * off


def test_the_step_is_taken_from_the_run():
    ref, _ = model_run(0.6e-9)
    k, step = loop.find_step(ref)
    assert k == 4 and step == pytest.approx(0.6e-9, rel=1e-9)


def test_no_step_or_two_steps_raise():
    ref = np.arange(20) * T
    with pytest.raises(SimError, match="no reference step"):
        loop.find_step(ref)
    ref2 = ref + np.where(np.arange(20) >= 4, 0.5e-9, 0) + np.where(np.arange(20) >= 9, 0.3e-9, 0)
    with pytest.raises(SimError):
        loop.find_step(ref2)


def test_the_models_own_response_has_no_gap():
    ref, off = model_run(0.5e-9)
    k, step = loop.find_step(ref)
    assert loop.step_gap(off, k, step, PARAMS) < 0.01


def test_a_response_twice_the_models_has_a_full_gap():
    ref, off = model_run(0.5e-9, scale=2.0, base=0.0)
    k, step = loop.find_step(ref)
    assert loop.step_gap(off, k, step, PARAMS) == pytest.approx(100.0, rel=1e-6)


def test_a_correction_of_the_wrong_sign_shows():
    ref, off = model_run(0.5e-9, base=0.0)
    k, step = loop.find_step(ref)
    wrong = off.copy()
    wrong[k:] = -off[k] + (off[k] - off[k:])            # moves away instead of back
    assert loop.step_gap(wrong, k, step, PARAMS) > 100


def test_a_step_with_no_cycle_before_it_raises():
    ref, off = model_run(0.5e-9)
    with pytest.raises(SimError):
        loop.step_gap(off, 0, 0.5e-9, PARAMS)


# RUN 0: ZERO NET CHARGE

def trials(zero, order):
    offs = np.array([-200, 200, 30, 40, 35, 33]) * 1e-12
    q = 0.14e-15 * (offs - zero) / 1e-12
    rows = [(0.0, o, 0.0, c) for o, c in zip(offs, q)]
    return rows if order else rows[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_zero_charge_offset_of_a_linear_pump(order):
    assert loop.zero_charge_offset(trials(33.7e-12, order)) == pytest.approx(33.7e-12, abs=1e-16)


def test_a_charge_of_one_sign_or_falling_raises():
    rows = trials(-300e-12, True)
    with pytest.raises(SimError, match="sign"):
        loop.zero_charge_offset(rows)
    rows = [(a, b, c, -d) for a, b, c, d in trials(0.0, True)]
    with pytest.raises(SimError, match="rise"):
        loop.zero_charge_offset(rows)


def test_run0_trials_are_read_from_the_log():
    log = "x\ntrial 12.5 3.2e-11 1e-16 -2e-16\nnoise\ntrial 13 3.3e-11 1e-16 2e-16\n"
    assert loop.parse_trials(log) == [(12.5, 3.2e-11, 1e-16, -2e-16), (13.0, 3.3e-11, 1e-16, 2e-16)]


# THE PRESET'S FIT

def test_fit_finds_the_lock_point_of_a_known_law():
    law = lambda v: 3.95e9 + 320e6 * (v - 0.9) - 80e6 * (v - 0.9) ** 2
    points = [dict(vctrl=v, f_hz=law(v), c_vctrl_f=1e-12 + 0.2e-12 * v, amp_v=0.9) for v in (0.75, 0.9, 1.05)]
    fit = loop.fit_points(points)
    assert law(fit["v_lock"]) == pytest.approx(4e9, abs=1.0)
    assert fit["k1"] == pytest.approx(320e6 - 160e6 * (fit["v_lock"] - 0.9), rel=1e-9)
    assert fit["c_vctrl"] == pytest.approx(1e-12 + 0.2e-12 * fit["v_lock"], rel=1e-9)


def test_a_law_that_never_reaches_the_target_raises():
    points = [dict(vctrl=v, f_hz=3.5e9 + 1e8 * v, c_vctrl_f=1e-12, amp_v=0.9) for v in (0.75, 0.9, 1.05)]
    with pytest.raises(SimError):
        loop.fit_points(points)


# RUN T'S PRESET

def test_the_seed_lands_on_the_target_of_a_linear_law():
    law = lambda v: 3.98e9 + 300e6 * (v - 0.77)
    v, slope = loop.seed_vctrl(0.77, law(0.77), 0.85, law(0.85))
    assert law(v) == pytest.approx(4e9, abs=1.0) and slope == pytest.approx(300e6, rel=1e-9)
    v2, _ = loop.seed_vctrl(0.85, law(0.85), 0.77, law(0.77))
    assert v2 == pytest.approx(v, abs=1e-12)


def test_a_falling_law_raises():
    with pytest.raises(SimError, match="does not rise"):
        loop.seed_vctrl(0.77, 4.01e9, 0.85, 3.99e9)


def test_the_tank_frequency_of_a_known_sine():
    t = np.arange(0, 80e-9, 5e-12)
    f = 3.9817e9
    w = {"time": t, loop.TANK[0]: 0.5 * np.sin(2 * np.pi * f * t + 0.3), loop.TANK[1]: np.zeros_like(t)}
    assert loop.tank_frequency(w, t_from=50e-9) == pytest.approx(f, rel=2e-6)
    with pytest.raises(SimError):
        loop.tank_frequency(w, t_from=79e-9)


# WAVEFORM FILES

def test_waves_are_read_by_name():
    w = loop.read_waves(os.path.join(CASES, "loop_waves_good.txt"))
    assert set(w) == {"time", "ref", "fb"}
    assert loop.rising_edges(w["time"], w["ref"], 0.9)[0] == pytest.approx(1.5e-10)
    assert loop.rising_edges(w["time"], w["fb"], 0.9)[0] == pytest.approx(2.5e-10)


@pytest.mark.parametrize("name", ["loop_waves_garbled.txt", "loop_waves_missing_column.txt",
                                  "no_such_file.txt"])
def test_bad_waveform_files_raise(name):
    with pytest.raises(SimError):
        loop.read_waves(os.path.join(CASES, name))


# PAUSED RUNS

DECK = """* paused run
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.control
stop when time = 5n
tran 10p 10n
{extra}resume
meas tran vb find v(b) at=9n
.endc
.end
"""


def test_a_pause_the_deck_asks_for_is_no_failure(tmp_path):
    figures, _ = loop.run_deck(str(tmp_path), "p", DECK.format(extra=""), "test", stops=1)
    assert figures["vb"] == pytest.approx(1.0, abs=0.01)


def test_an_unexpected_pause_or_failed_measure_raises(tmp_path):
    with pytest.raises(SimError, match="pauses"):
        loop.run_deck(str(tmp_path / "a"), "p", DECK.format(extra=""), "test", stops=0)
    bad = DECK.format(extra="meas tran q find v(nowhere) at=1n\n")
    with pytest.raises(SimError):
        loop.run_deck(str(tmp_path / "b"), "p", bad, "test", stops=1)


# FIRST PAIR OF RUNS T AND B, PLACED AT A PAUSE

PAIR_DECK = """* first pair placed at a pause against a known fb clock
Vfb fb 0 pulse(0 1.8 {fb0} 50p 50p {high} {period})
Vdly dly 0 1e6
Vfrq frq 0 0
Vstp stp 0 1e6
Vderr derr 0 0
Vterr terr 0 1e6
Vtcl tcl 0 1e6
Ben en 0 V = 1.8*min(1, max(0, (time*1e9 - V(tcl))/0.1))
{stimulus}.control
stop when time > {pause}
tran 10p {end} 0 10p
{lines}resume
meas tran ref1 when v(refs)=0.9 rise=1
meas tran ref2 when v(refs)=0.9 rise=2
meas tran ref4 when v(refs)=0.9 rise=4
meas tran ref5 when v(refs)=0.9 rise=5
meas tran en_at when v(en)=0.9 rise=1
.endc
.end
"""


def paused_pair(tmp_path, target, path, period, follow, fb_first=loop.T_DIV + 20e-9, error=0.0, settled=0):
    deck = PAIR_DECK.format(fb0=fb_first - 25e-12, high=period / 2 - 50e-12, period=period,
                            stimulus=loop.ref_stimulus(1.8), pause=loop.T_DIV + loop.T_STOP,
                            end=loop.pair_end(6 * 1.015) + loop.STEP_B,
                            lines=loop.first_pair(1.8, target, path, follow=follow, error=error,
                                                  settled=settled))
    figures, _ = loop.run_deck(str(tmp_path), "pair", deck, "test", stops=1)
    return figures


@pytest.mark.parametrize("target, path", [(26.7e-12, 0.0), (-40e-12, 0.0), (26.7e-12, 100e-12)])
def test_run_ts_first_reference_edge_lands_the_target_ahead_of_a_later_fb_edge(tmp_path, target, path):
    period = 7.97e-9
    fb_first = loop.T_DIV + 20e-9
    got = paused_pair(tmp_path, target, path, period, follow=False, fb_first=fb_first)
    assert got["first_fb_s"] == pytest.approx(fb_first, abs=0.2e-12)
    assert got["fb_period_s"] == pytest.approx(period, abs=0.1e-12)
    # the pair's fb edge is a real fb edge after the pause, en_cp in the cycle before it
    k = (got["pair_fb_s"] - fb_first) / period
    assert k == pytest.approx(round(k), abs=1e-4) and got["pair_fb_s"] > loop.T_DIV + loop.T_STOP
    assert got["en_cp_ns"] * 1e-9 == pytest.approx(got["pair_fb_s"] - period + loop.T_EN, abs=1e-15)
    assert got["en_at"] == pytest.approx(got["en_cp_ns"] * 1e-9 + 0.05e-9, abs=1e-12)
    assert got["en_at"] > loop.T_DIV + loop.T_STOP
    # without a path the stimulus is the pin: it leads by the target and the path
    assert got["pair_fb_s"] - got["ref1"] == pytest.approx(target + path, abs=0.5e-12)
    assert got["ref2"] - got["ref1"] == pytest.approx(loop.TREF, abs=0.5e-12)
    assert loop.placed(got, "run T")[2] == got["pair_fb_s"]


def test_run_bs_reference_follows_fb_and_steps_after_its_cycles(tmp_path):
    period = 8.04e-9
    got = paused_pair(tmp_path, 0.8e-12, 0.37e-9, period, follow=True)
    assert got["pair_fb_s"] - got["ref1"] == pytest.approx(0.8e-12 + 0.37e-9, abs=0.5e-12)
    assert got["ref2"] - got["ref1"] == pytest.approx(period, abs=0.5e-12)
    assert got["ref_ppm"] == pytest.approx((loop.TREF / period - 1) * 1e6, rel=1e-6)
    assert loop.PRE_B == 4
    assert got["ref5"] - got["ref4"] == pytest.approx(period + loop.STEP_B, abs=0.5e-12)


@pytest.mark.parametrize("error", [30e-12, -45e-12])
def test_run_ts_phase_error_comes_after_its_cycles_in_lock(tmp_path, error):
    got = paused_pair(tmp_path, 0.74e-12, 0.0, 8e-9, follow=False, error=error, settled=3)
    assert got["pair_fb_s"] - got["ref1"] == pytest.approx(0.74e-12, abs=0.5e-12)
    assert got["ref2"] - got["ref1"] == pytest.approx(loop.TREF, abs=0.5e-12)
    # edges 1 to 3 in lock, the fourth `error` earlier
    assert got["ref4"] - got["ref1"] == pytest.approx(3 * loop.TREF - error, abs=0.5e-12)
    assert got["ref5"] - got["ref4"] == pytest.approx(loop.TREF, abs=0.5e-12)


def test_too_few_fb_edges_before_the_pause_fail_the_run(tmp_path):
    with pytest.raises(SimError):
        paused_pair(tmp_path, 26.7e-12, 0.0, 7.97e-9, follow=False, fb_first=loop.T_DIV + 45e-9)


def pause_figures(first=loop.T_DIV + 20e-9, period=8e-9, pair=loop.T_DIV + loop.T_STOP + 10e-9, en=None):
    en = (pair - period + loop.T_EN) * 1e9 if en is None else en
    return {"first_fb_s": first, "fb_period_s": period, "pair_fb_s": pair, "en_cp_ns": en}


def test_pause_figures_out_of_place_fail():
    assert loop.placed(pause_figures(), "run B")[1] == 8e-9
    for bad in (dict(first=-1.0), dict(first=loop.T_DIV + loop.T_STOP + 1e-9), dict(period=-1.0),
                dict(period=8.2e-9), dict(en=(loop.T_DIV + loop.T_STOP - 1e-9) * 1e9),
                dict(en=(loop.T_DIV + loop.T_STOP + 11e-9) * 1e9)):
        with pytest.raises(SimError):
            loop.placed(pause_figures(**bad), "run B")
    with pytest.raises(SimError, match="pair_fb_s"):
        loop.placed({k: v for k, v in pause_figures().items() if k != "pair_fb_s"}, "run B")


def test_run_t_without_an_fb_edge_after_the_divider_starts_fails(monkeypatch, tmp_path):
    class Corner:
        dir, name, vdd = str(tmp_path), "tt", 1.8

    monkeypatch.setattr(loop, "deck_run_t", lambda *args: "")
    for first in (-1.0, loop.T_DIV + loop.T_STOP + 1e-9):
        monkeypatch.setattr(loop, "run_deck", lambda *args, first=first, **kw: (pause_figures(first=first), ""))
        with pytest.raises(SimError, match="no fb edge"):
            loop.run_t(Corner(), 4, 0.6, -3e-12, 0.37e-9)


def test_a_step_that_needs_a_later_lanes_result_fails_when_serial():
    got, errors = {}, []
    waits = loop.Waits(got, parallel=False)
    lanes = [[("user", lambda: waits.need("maker") * 2)], [("maker", lambda: 21)]]
    loop.run_lanes(lanes, False, got, errors, waits)
    assert got == {"maker": 21} and "user" in errors[0]
    got, errors = {}, []
    waits = loop.Waits(got, parallel=True)
    loop.run_lanes(lanes, True, got, errors, waits)
    assert got == {"maker": 21, "user": 42} and not errors


def test_run_a_places_its_first_pair_beyond_run0s_offset(monkeypatch):
    class Corner:
        vdd = 1.8

        def includes(self):
            return ""

    monkeypatch.setattr(loop, "kit_cells", lambda *args: "")
    monkeypatch.setattr(loop, "fb_flops", lambda *args: "")
    fit = dict(v_lock=0.9, k1=300e6, k2=0.0, c_vctrl=1e-12, t_div=0.45e-9)
    for offset in (2.4e-12, -40e-12):
        deck = loop.deck_run_a(Corner(), fit, offset)
        assert f"let tst = tfb - ({offset + loop.PHASE_ERROR_T:.6e})" in deck
    assert "en_cp 0 {vdd}" in deck and "en_pfd vdd 0 olas_pfd" in deck


def test_a_first_pair_where_it_was_placed_passes():
    loop.check_first_pair(np.array([31e-12, 20e-12]), 30.7e-12, "run T")
    loop.check_first_pair(np.array([-5e-12, 0.0]), -1e-12, "run T")


def test_a_first_pair_one_tank_cycle_off_fails_on_either_side():
    with pytest.raises(SimError, match="first pair"):
        loop.check_first_pair(np.array([-219e-12, -210e-12]), 30.7e-12, "run T")
    with pytest.raises(SimError, match="first pair"):
        loop.check_first_pair(np.array([280e-12]), 30.7e-12, "run T")


def test_no_pair_after_closing_fails():
    with pytest.raises(SimError, match="no ref and fb pair"):
        loop.check_first_pair(np.array([]), 30e-12, "run T")


# FB LOAD

FLOP = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1 a_2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VGND CLK a_1 VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
.ends sky130_fd_sc_hd__dfrtp_1
"""


class NetlistCorner:
    def __init__(self, path, text):
        path.write_text(".subckt other a b\nR1 a b 1\n.ends\n" + text)
        self.netlist = str(path)


def test_the_fb_flops_are_one_copy_with_every_device_multiplied(tmp_path):
    text = loop.fb_flops(NetlistCorner(tmp_path / "cells.spice", FLOP), count=6)
    lines = text.splitlines()
    assert lines[0] == ".subckt olas_fb_flops CLK D RESET_B VGND VNB VPB VPWR Q"
    assert lines[1].endswith("l=150000u m=6") and lines[2].endswith("l=150000u m=6")
    assert lines[-1] == ".ends olas_fb_flops" and len(lines) == 4
    assert "Xff fbl 0 vddl 0 0 vddl vddl qff olas_fb_flops" in loop.fb_load(
        NetlistCorner(tmp_path / "b.spice", FLOP))


def test_a_flop_with_a_continued_line_raises(tmp_path):
    garbled = FLOP.replace("l=150000u\nX1", "\n+ l=150000u\nX1")
    with pytest.raises(SimError, match="one line"):
        loop.fb_flops(NetlistCorner(tmp_path / "cells.spice", garbled))


SIX_FLOPS = """* six flops against one copy at m=6
{models}{flops}Vddl vddl 0 1.8
Vs s 0 pulse(0 1.8 1n 100p 100p 4n 8n)
Rs s fbl 300
{load}
.option method=trap
.control
tran 2p 12n 0 2p
meas tran tr when v(fbl)=0.9 rise=1
meas tran tf when v(fbl)=0.9 fall=1
meas tran q integ i(vddl) from=0 to=12n
echo "charge = $&q"
.endc
.end
"""


def kit_models(corner="tt"):
    root = os.environ.get("PDK_ROOT", "")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    assert root and os.path.isdir(combined), f"no kit models under PDK_ROOT ({root!r})"
    files = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    files += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice"]
    params = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    return params + "".join(f".include {os.path.join(combined, f)}\n" for f in files)


def test_one_flop_copy_at_m6_loads_fb_as_six_flops(tmp_path):
    flop = loop.kit_cells(NetlistCorner(tmp_path / "none.spice", ""), ("sky130_fd_sc_hd__dfrtp_1",))
    copy = loop.fb_flops(NetlistCorner(tmp_path / "cells.spice", flop))
    six = "\n".join(f"Xff{k} fbl 0 vddl 0 0 vddl vddl q{k} sky130_fd_sc_hd__dfrtp_1" for k in range(6))
    one = "Xff fbl 0 vddl 0 0 vddl vddl q olas_fb_flops"
    results = []
    for name, flops, load in (("six", flop, six), ("one", copy, one), ("none", "", "")):
        deck = SIX_FLOPS.format(models=kit_models(), flops=flops, load=load)
        figures, _ = loop.run_deck(str(tmp_path / name), name, deck, "test")
        results.append(figures)
    six_q, one_q, none_q = (r["charge"] for r in results)
    assert one_q == pytest.approx(six_q, rel=1e-6) and abs(six_q) > 3 * abs(none_q) + 1e-14
    assert results[1]["tr"] == pytest.approx(results[0]["tr"], abs=1e-14)
    assert results[1]["tf"] == pytest.approx(results[0]["tf"], abs=1e-14)


def test_run_t_judges_the_cycles_after_its_phase_error(monkeypatch, tmp_path):
    class Corner:
        dir, name, vdd = str(tmp_path), "tt", 1.8

    settled, cycles = 5, 8
    ref = np.arange(settled + cycles + 3) * T
    offsets = np.full(len(ref), 1.0e-12)
    offsets[settled:] += 30e-12 * np.exp(-np.arange(len(ref) - settled) / 4)
    monkeypatch.setattr(loop, "deck_run_t", lambda *args: "")
    monkeypatch.setattr(loop, "run_deck", lambda *args, **kw: (pause_figures(), ""))
    monkeypatch.setattr(loop, "read_waves", lambda path: {})
    monkeypatch.setattr(loop, "closed_offsets", lambda *args: (ref, offsets.copy(), ref))
    got = loop.run_t(Corner(), 4, 0.6, 0.74e-12, 0.37e-9, cycles, settled)
    assert got["offsets"][0] == pytest.approx(31e-12) and len(got["offsets"]) == cycles + 1
    assert len(got["before"]) == settled and got["ref"][0] == ref[settled]
    # an error that did not come, or came a cycle late, fails the run
    for late in (0, 1):
        bad = offsets.copy()
        bad[settled:settled + late + 1] = 1.0e-12 if late else bad[settled - 1]
        monkeypatch.setattr(loop, "closed_offsets", lambda *args, bad=bad: (ref, bad, ref))
        with pytest.raises(SimError, match="phase error"):
            loop.run_t(Corner(), 4, 0.6, 0.74e-12, 0.37e-9, cycles, settled)
    monkeypatch.setattr(loop, "closed_offsets", lambda *args: (ref[:10], offsets[:10], ref))
    with pytest.raises(SimError, match="asked for"):
        loop.run_t(Corner(), 4, 0.6, 0.74e-12, 0.37e-9, cycles, settled)


def test_whole_loop_deck_titles_do_not_read_as_failures(monkeypatch):
    # ngspice echoes the title as "Circuit: ...", and run_deck reads every
    # line for words such as "error"
    class Corner:
        vdd, name, dir = 1.8, "tt", "."

        def includes(self):
            return ""

    monkeypatch.setattr(loop, "kit_cells", lambda *args: "")
    monkeypatch.setattr(loop, "fb_flops", lambda *args: "")
    decks = [loop.deck_run_t(Corner(), 5, 0.86, 0.74e-12, 0.37e-9),
             loop.deck_run_b(Corner(), 5, 0.80, 0.74e-12, 0.37e-9)]
    for deck in decks:
        title = deck.splitlines()[0]
        assert not loop.re.search(r"\berror\b|failed|interrupted|timestep too small", title, loop.re.I), title
