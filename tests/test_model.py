import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import olas_model as om  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# FREQUENCY FIGURES: a second-order type-II loop with no delay

def second_order(zeta, fn_hz, n=32):
    """Loop values giving H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2):
    C2 negligible and the sampling delay pushed out of sight."""
    wn = 2 * math.pi * fn_hz
    icp, kvco = 100e-6, 300e6
    c1 = icp * kvco / (n * wn ** 2)
    r = 2 * zeta / (wn * c1)
    return dict(icp=icp, r=r, c1=c1, c2=c1 * 1e-7, kvco=kvco, n=n, fref=1e15, t_div=0.0)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_bandwidth_and_peaking_of_a_second_order_loop(zeta):
    fn = 1e6
    fig = om.frequency_figures(**second_order(zeta, fn))
    b = 1 + 2 * zeta ** 2
    f3 = fn * math.sqrt(b + math.sqrt(b ** 2 + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)   # (wp/wn)^2 at the peak
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    assert fig["bw_mhz"] == pytest.approx(f3 / 1e6, rel=1e-4)
    assert fig["peaking_db"] == pytest.approx(10 * math.log10(peak), abs=1e-3)


def test_delay_takes_phase_margin_not_crossover():
    base = second_order(0.707, 1e6)
    late = dict(base, fref=125e6, t_div=0.5e-9)
    a, b = om.frequency_figures(**base), om.frequency_figures(**late)
    t = 0.5 / 125e6 + 0.5e-9
    assert b["fc_mhz"] == pytest.approx(a["fc_mhz"], rel=1e-6)
    assert a["pm_deg"] - b["pm_deg"] == pytest.approx(360 * a["fc_mhz"] * 1e6 * t, rel=1e-6)
    assert b["peaking_db"] > a["peaking_db"]


def test_loop_without_crossover_fails():
    with pytest.raises(ValueError):
        om.frequency_figures(**dict(second_order(0.707, 1e6), icp=1e-30))


# JITTER INTEGRATION

F0 = 4e9


def test_flat_spectrum():
    f = om.offsets()
    got = om.jitter_s(f, np.full(len(f), -110.0), F0)
    want = math.sqrt(2 * 1e-11 * (60e6 - 10e3)) / (2 * math.pi * F0)
    assert got == pytest.approx(want, rel=1e-9)


def test_one_over_f_squared_spectrum():
    f = om.offsets()
    l = -100 + 20 * np.log10(1e6 / f)                           # -100 dBc/Hz at 1 MHz
    got = om.jitter_s(f, l, F0)
    want = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 60e6)) / (2 * math.pi * F0)
    assert got == pytest.approx(want, rel=1e-9)


def test_one_over_f_spectrum_is_exact_on_a_coarse_grid():
    f = np.logspace(4, np.log10(60e6), 5)
    l = -100 + 10 * np.log10(1e6 / f)
    got = om.integrate_psd(f, 10 ** (l / 10))
    assert got == pytest.approx(1e-10 * 1e6 * math.log(60e6 / 10e3), rel=1e-9)


@pytest.mark.parametrize("f, s", [([1e4, 1e3], [1.0, 1.0]), ([1e4, 2e4], [1.0, -1.0]),
                                  ([1e4, 2e4], [1.0]), ([1e4], [1.0])])
def test_bad_spectrum_fails(f, s):
    with pytest.raises(ValueError):
        om.integrate_psd(f, s)


def test_budget_sums_in_power():
    f = om.offsets()
    sources = {"a": np.full(len(f), -120.0), "b": np.full(len(f), -126.0)}
    b = om.jitter_budget(f, sources, F0)
    assert b["total"] == pytest.approx(math.hypot(b["a"], b["b"]), rel=1e-12)
    assert b["a"] / b["b"] == pytest.approx(10 ** (6 / 20), rel=1e-9)


# NOISE TRANSFER

LOOP = dict(icp=140e-6, r=9.6e3, c1=54e-12, c2=1.5e-12, kvco=300e6, n=32, fref=125e6, t_div=0.45e-9)


def test_reference_is_multiplied_by_n_in_band_and_vco_passes_out_of_band():
    f = np.array([1e3, 50e6])
    flat = np.full(2, -150.0)
    src = om.noise_sources(f, LOOP, 4e9, np.full(2, -130.0), [1e3, 1e9], [1e-24, 1e-24],
                           0.36e-9, 27.0, ref_l=flat)
    assert src["reference"][0] == pytest.approx(-150 + 20 * math.log10(32), abs=0.01)
    assert src["vco"][1] == pytest.approx(-130.0, abs=0.3)
    assert src["vco"][0] < -180


def test_white_pump_noise_is_scaled_by_its_duty():
    duty = 0.045
    s = om.folded_pump_psd([1e5, 1e6], [1e3, 1e10], [2e-22, 2e-22], duty, 125e6)
    assert s == pytest.approx([duty * 2e-22] * 2, rel=0.01)


def test_slow_pump_noise_is_scaled_by_its_duty_squared():
    duty = 0.045
    nf = np.logspace(3, 10, 71)
    ns = 1e-16 / nf ** 2                                         # only the slow part counts
    s = om.folded_pump_psd([1e4], nf, ns, duty, 125e6)
    assert s[0] == pytest.approx(duty ** 2 * 1e-16 / 1e8, rel=0.01)


def test_pump_duty_outside_range_fails():
    with pytest.raises(ValueError):
        om.folded_pump_psd([1e5], [1e3, 1e9], [1e-22, 1e-22], 1.2, 125e6)


# LOCK: SETTLING DETECTION

def test_settle_time_of_a_decaying_tail():
    t = np.arange(400) * 8e-9
    settled = 3e-12
    off = settled + 100e-12 * np.exp(-t / 0.5e-6)
    got = om.settle_time(t, off, settled)
    want = 0.5e-6 * math.log(20)
    assert want <= got < want + 8e-9


def test_settle_time_takes_the_settled_value_not_zero():
    t = np.arange(400) * 8e-9
    off = 20e-12 + 100e-12 * np.exp(-t / 0.5e-6)
    assert om.settle_time(t, off, 20e-12) < 1.6e-6
    assert math.isinf(om.settle_time(t, off, 0.0))


def test_step_settling_reads_the_final_value_of_the_run():
    t = np.arange(600) * 8e-9
    d_ref = np.where(t >= 20 * 8e-9, 0.5e-9, 0.0)
    off = np.where(d_ref > 0, -0.5e-9 * np.exp(-(t - 20 * 8e-9) / 0.3e-6) + 4e-12, 0.0)
    t_s, _, settled = om.settling(t, off, d_ref)
    assert settled == pytest.approx(off[-1])
    want = 0.3e-6 * math.log(0.5e-9 / 5e-12)
    assert want <= t_s < want + 8e-9


def test_unsettled_step_run_fails():
    t = np.arange(100) * 8e-9
    d_ref = np.where(t > 0, 0.5e-9, 0.0)
    off = 0.5e-9 * np.cos(t * 1e7)
    with pytest.raises(ValueError):
        om.settling(t, off, d_ref, settled=0.0)


@pytest.mark.parametrize("up, dn", [(150e-6, 140e-6), (140e-6, 150e-6)])
def test_static_offset_sign_and_size(up, dn):
    t_on = 0.4e-9
    got = om.static_offset(up, dn, t_on)
    assert got == pytest.approx(-(up - dn) * t_on / 140e-6, rel=1e-12)


def test_worst_settling_is_the_longest_in_either_order():
    a = dict(settle_s=1e-6, settled=True, tag="a")
    b = dict(settle_s=3e-6, settled=True, tag="b")
    c = dict(settle_s=2e-6, settled=False, tag="c")
    assert om.worst_settling([a, b])["tag"] == "b"
    assert om.worst_settling([b, a])["tag"] == "b"
    assert om.worst_settling([b, c])["tag"] == "c"
    assert om.worst_settling([c, b])["tag"] == "c"
    with pytest.raises(ValueError):
        om.worst_settling([])


# LOCK: THE SAMPLED-DATA LOOP

D = dict(icp_up=140e-6, icp_dn=140e-6, r=9.6e3, c1=54e-12, c2=1.5e-12, kvco=300e6, n=32,
         fref=125e6, t_div=0.45e-9, t_on=0.36e-9)


def test_started_in_lock_stays_there():
    theta0 = 1 - D["t_div"] * D["fref"]                          # fb lands on the first ref edge
    times, off, _ = om.phase_transient(**D, df0=0.0, theta0=theta0, cycles=100)
    assert np.max(np.abs(off)) < 1e-15


def test_phase_step_matches_the_linear_step_response():
    step = 0.3e-9
    theta0 = 1 - D["t_div"] * D["fref"] + step * D["fref"]     # fb 0.3 ns after the first ref edge
    times, off, _ = om.phase_transient(**D, df0=0.0, theta0=theta0, cycles=300)
    lin = dict(D)
    lin["icp"] = lin.pop("icp_up")
    lin.pop("icp_dn"), lin.pop("t_on")
    _, ref, _ = om.step_response(**lin, step=-step, cycles_before=0, cycles_after=300)
    assert off[0] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(off - ref)) < 0.03 * step


def test_large_frequency_error_slips_and_still_settles():
    times, off, fb = om.phase_transient(**D, df0=600e6, theta0=0.5, cycles=1500)
    assert len(fb) - len(times) >= 1
    assert abs(off[-1]) < 0.1e-12


def test_lock_settling_of_the_design_loop():
    got = om.lock_settling(**D, df_landing=66e6, phases=4)
    assert 1e-6 < got["settle_s"] < 5e-6
    assert got["settled"] and got["settled_s"] == 0.0


def test_unstable_loop_is_reported_unsettled():
    got = om.lock_settling(**dict(D, r=96e3), df_landing=66e6, phases=1, cycles=100)
    assert not got["settled"]
    assert got["settle_s"] == pytest.approx(400 * 8e-9, rel=0.01)


def test_lock_time_adds_its_parts():
    p = dict(N_DIV=32, W_COARSE=64, W_FINE=128, W_GAP=8, W_READ=4, VCO_WAIT=32)
    total, parts = om.lock_time(0.1e-6, 2e-6, 125e6, p)
    assert parts["search"] == pytest.approx((2 * 72 + 3 * 136) * 8e-9)
    assert parts["sequencer"] == pytest.approx(17 * 8e-9)
    assert total == pytest.approx(0.1e-6 + 2e-6 + (32 + 552 + 17) * 8e-9)


def test_schedule_of_the_logic():
    # the logic bench measured en_bias 13 and en_vco 4 reference cycles after
    # reset and ready, vint_c 16 and SEARCH 32 after en_vco
    got = om.startup_schedule(om.rtl_params())
    assert got == {"class_c": 16, "search": 32, "open": 36}
    assert om.sequencer_cycles() == 17


def test_search_windows_follow_the_schedule():
    got = om.search_windows(om.rtl_params())
    assert got == [(36, 100), (108, 172), (180, 308), (316, 444), (452, 580)]
    assert got[-1][1] + 4 == om.startup_schedule(om.rtl_params())["search"] + om.search_cycles(om.rtl_params())


# RAIL FROM RESET

RAIL = dict(t=[0.0, 1e-6, 2e-6], v=[0.0, 1.0, 1.1], v_final=1.2, slope=20e6, tau=2e-6)


def test_rail_offset_interpolates_then_decays():
    got = om.rail_offset(RAIL, [0.5e-6, 2e-6, 4e-6])
    assert got[0] == pytest.approx(20e6 * (0.5 - 1.2))
    assert got[1] == pytest.approx(20e6 * -0.1)
    assert got[2] == pytest.approx(20e6 * -0.1 * np.exp(-1))


def test_rail_window_mean_of_a_ramp():
    # the mean of a straight stretch is its middle: a factor of 2 or a sign moves it
    assert om.rail_window_mean(RAIL, 0.2e-6, 0.6e-6) == pytest.approx(20e6 * (0.4 - 1.2), rel=1e-3)
    with pytest.raises(ValueError):
        om.rail_window_mean(RAIL, 0.6e-6, 0.2e-6)


def test_rail_waveform_out_of_order_fails():
    with pytest.raises(ValueError):
        om.rail_offset(dict(RAIL, t=[0.0, 2e-6, 1e-6]), [0.5e-6])
    with pytest.raises(ValueError):
        om.rail_offset(dict(RAIL, v=[0.0, 1.0]), [0.5e-6])


def test_rail_drift_at_close_and_in_the_windows():
    p = om.rtl_params()
    means, (a, tau) = om.rail_drift(RAIL, 0.1e-6, 125e6, p, 2e-6)
    t_close = 0.1e-6 + (32 + 552) * 8e-9
    assert a == pytest.approx(20e6 * -0.1 * np.exp(-(t_close - 2e-6) / 2e-6))
    assert tau == 2e-6
    assert len(means) == 5 and means[0] < means[1] < 0


def test_phase_transient_carries_the_drift():
    # open loop (no pump): the fb edges run ahead by the drift's phase
    loop = dict(D, icp_up=0.0, icp_dn=0.0)
    _, _, fb0 = om.phase_transient(**loop, df0=0.0, theta0=0.5, cycles=40)
    _, _, fb1 = om.phase_transient(**loop, df0=0.0, theta0=0.5, cycles=40, drift=(1e6, 1e-6))
    t = fb0[-1]
    lead = 1e6 * 1e-6 * -np.expm1(-t / 1e-6) / 4e9
    assert fb0[-1] - fb1[-1] == pytest.approx(lead, rel=0.02)


def test_schedule_halves_the_constants_on_clk_half():
    got = om.startup_schedule(dict(VCO_WAIT=22, W_GAP=10, W_READ=2))
    assert got == {"class_c": 10, "search": 22, "open": 30}


# BAND SEARCH

P = dict(N_DIV=32, W_COARSE=64, W_FINE=128, W_GAP=8, W_READ=4, VCO_WAIT=32)


def counter(f_mid, fref=125e6):
    return lambda code, window: om.window_count(f_mid[code], fref, window, 32)


def test_band_search_lands_on_the_nearer_count():
    f_mid = 4500e6 - 70e6 * np.arange(16)                      # code 7 at 4010, code 8 at 3940
    assert om.band_search(counter(f_mid), P) == (7, False)     # counts 128 and 124
    f_mid = 4555e6 - 70e6 * np.arange(16)                      # code 7 at 4065, code 8 at 3995
    assert om.band_search(counter(f_mid), P) == (8, False)     # counts 130 and 127
    f_mid = 4470e6 - 70e6 * np.arange(16)                      # code 6 at 4050, code 7 at 3980
    assert om.band_search(counter(f_mid), P) == (6, False)     # 129 and 127 tie: the lower code


def test_band_search_flags_a_target_outside_the_band():
    assert om.band_search(counter(3900e6 - 30e6 * np.arange(16)), P) == (0, True)
    assert om.band_search(counter(5200e6 - 30e6 * np.arange(16)), P) == (15, True)


def _pair_table(miss5, miss6, step=70e6, fref=125e6):
    """Codes 5 and 6 that count 128 + miss5 and 128 + miss6 over the fine
    window, the others 70 MHz apart on either side."""
    count_hz = 32 * fref / 128
    f5, f6 = 4000e6 + miss5 * count_hz, 4000e6 + miss6 * count_hz
    codes = np.arange(16)
    return np.where(codes <= 5, f5 + (5 - codes) * step, f6 - (codes - 6) * step)


def test_window_counts_are_floor_and_ceiling():
    assert om.window_counts(4000e6, 125e6, 128, 32) == [128]
    assert om.window_counts(4000e6 + 0.4 * 31.25e6, 125e6, 128, 32) == [128, 129]
    with pytest.raises(ValueError):
        om.window_counts(float("nan"), 125e6, 128, 32)


@pytest.mark.parametrize("f_mid", [4500e6 - 70e6 * np.arange(16), 4555e6 - 70e6 * np.arange(16),
                                   4470e6 - 70e6 * np.arange(16), _pair_table(1.57, -0.67)])
def test_search_outcomes_with_floor_counts_is_band_search(f_mid):
    def floor(code, window, step):
        return [om.window_count(f_mid[code], 125e6, window, 32)]
    assert om.search_outcomes(floor, P) == {om.band_search(counter(f_mid), P)}


def test_reachable_codes_of_a_near_tie():
    # the review's tt case: code 6 is 0.67 count off, code 5 1.57
    assert om.reachable_codes(_pair_table(1.57, -0.67), 125e6, P) == [5, 6]
    # mirrored, the lower code is the nearer one and wins every tie
    assert om.reachable_codes(_pair_table(0.67, -1.57), 125e6, P) == [5]


def test_reachable_codes_of_a_clear_choice_in_both_orders():
    assert om.reachable_codes(_pair_table(0.4, -1.6), 125e6, P) == [5]
    assert om.reachable_codes(_pair_table(2.3, -0.2), 125e6, P) == [6]


def test_reachable_codes_outside_the_band_fail():
    with pytest.raises(ValueError):
        om.reachable_codes(3900e6 - 30e6 * np.arange(16), 125e6, P)


def test_codes_to_measure_follows_the_search_then_the_neighbours():
    f_mid = _pair_table(1.57, -0.67)
    known, waves = {8: f_mid[8]}, 0
    while True:
        more = om.codes_to_measure(known, [120e6, 125e6], P)
        if not more:
            break
        waves += 1
        assert not set(more) & set(known)
        known.update({c: f_mid[c] for c in more})
    assert {4, 5, 6, 7} <= set(known)
    assert len(known) < 16 and waves <= 6
    reach = set(om.reachable_codes(f_mid, 125e6, P)) | set(om.reachable_codes(f_mid, 120e6, P))
    assert all(c + d in known for c in reach for d in (-1, 1) if 0 <= c + d < 16)


def test_reachable_codes_follow_a_drift_in_the_windows():
    # code 6 is 0.67 count under the fine window at rest, so either code of
    # the pair can be reached; 40 MHz of rail excess (1.28 counts) in the
    # three fine windows puts code 6 over it and lands there alone, and
    # 40 MHz under leaves code 6 two counts under and lands code 5 alone
    f_mid = _pair_table(1.57, -0.67)
    assert om.reachable_codes(f_mid, 125e6, P) == [5, 6]
    assert om.reachable_codes(f_mid, 125e6, P, drift=(0, 0, 40e6, 40e6, 40e6)) == [6]
    assert om.reachable_codes(f_mid, 125e6, P, drift=(0, 0, -40e6, -40e6, -40e6)) == [5]


def test_landing_bound_without_a_neighbour_fails():
    f_mid = 4500e6 - 70e6 * np.arange(16)
    f_mid[8] = np.nan
    with pytest.raises(ValueError):
        om.landing_bound(f_mid, 7, 125e6, P)


def test_landing_bound_is_half_the_wider_step_and_a_count():
    f_mid = 4500e6 - 70e6 * np.arange(16)
    f_mid[8] = 3950e6
    got = om.landing_bound(f_mid, 7, 125e6, P)
    assert got == pytest.approx(0.5 * 70e6 + 32 * 125e6 / 128)


def test_code_table_reads_and_interpolates():
    vcs, f = om.read_code_table(os.path.join(CASES, "code_table_good.txt"))
    assert list(vcs) == [0.4, 0.9, 1.4]
    assert om.vco_frequency((vcs, f), 7, 0.65) == pytest.approx(3950e6)


@pytest.mark.parametrize("name", ["code_table_missing_code.txt", "code_table_short_row.txt"])
def test_bad_code_table_fails(name):
    with pytest.raises(ValueError):
        om.read_code_table(os.path.join(CASES, name))


def test_logic_constants_read():
    p = om.rtl_params()
    assert om.search_cycles(p) == 2 * (p["W_COARSE"] + p["W_GAP"]) + 3 * (p["W_FINE"] + p["W_GAP"])


@pytest.mark.parametrize("name", ["pkg_no_constants.sv", "pkg_garbled.sv"])
def test_package_without_the_constants_fails(name):
    with pytest.raises(ValueError):
        om.rtl_params(os.path.join(CASES, name))


# MODEL AGAINST ITS OWN STEP RESPONSE

def test_step_gap_of_the_models_own_response_is_zero():
    args = dict(icp=140e-6, r=9.6e3, c1=54e-12, c2=1.5e-12, kvco=300e6, n=32,
                fref=125e6, t_div=0.45e-9)
    _, off, _ = om.step_response(**args, step=0.5e-9, cycles_before=20, cycles_after=200)
    assert om.step_gap_pct(off, 20, **args, step=0.5e-9) < 1e-9
    assert om.step_gap_pct(2 * off, 20, **args, step=0.5e-9) > 50


def test_step_gap_needs_cycles_before_the_step():
    with pytest.raises(ValueError):
        om.step_gap_pct(np.zeros(50), 5, **dict(LOOP), step=0.5e-9)
