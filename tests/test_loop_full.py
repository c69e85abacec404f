import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop_full  # noqa: E402
from olas_spice import SimError  # noqa: E402

PARAMS = dict(icp_up=140.0e-6, icp_dn=140.4e-6, r=9.6e3, c1=54.5e-12, c2=2.3e-12, kvco=326e6, n=32,
              fref=125e6, t_div=0.46e-9, t_on=0.42e-9, leak=1e-12)


# LENGTH OF THE RUN

def decay(settled, amplitude, tau, n=600):
    k = np.arange(n)
    return settled + amplitude * np.exp(-k / tau)


def test_the_length_of_a_known_decay():
    # 300 ps with a 50-cycle mode is within 1 ps from cycle 286 on (300 e^-k/50 < 1)
    x = decay(2e-12, 300e-12, 50.0)
    first_in = math.ceil(50 * math.log(300))
    assert loop_full.cycles_to_left(x, 2e-12) == first_in + loop_full.WINDOW - 1


def test_a_tail_from_below_gives_the_same_length():
    x = decay(-3e-12, -300e-12, 50.0)
    assert loop_full.cycles_to_left(x, -3e-12) == math.ceil(50 * math.log(300)) + loop_full.WINDOW - 1


def test_the_last_excursion_sets_the_length():
    x = decay(0.0, 300e-12, 10.0, n=400)
    x[200] = 1.5e-12
    assert loop_full.cycles_to_left(x, 0.0) == 201 + loop_full.WINDOW - 1


def test_a_run_judged_against_a_settled_value_2_ps_away_never_ends():
    x = decay(0.0, 300e-12, 50.0)
    with pytest.raises(SimError):
        loop_full.cycles_to_left(x, 2e-12)


@pytest.mark.parametrize("x", [decay(0.0, 300e-12, 400.0), np.full(10, 0.0),
                               np.concatenate([decay(0.0, 300e-12, 50.0)[:-1], [np.nan]])])
def test_a_model_that_does_not_settle_or_a_garbled_one_raises(x):
    with pytest.raises(SimError):
        loop_full.cycles_to_left(x, 0.0)


def test_the_models_remaining_error_over_the_last_window():
    x = decay(1e-12, 100e-12, 20.0, n=300)
    k = 120
    assert loop_full.model_left(x, 1e-12, k) == pytest.approx(100e-12 * math.exp(-(k - 19) / 20.0))
    with pytest.raises(SimError):
        loop_full.model_left(x, 1e-12, 300)


# THE MODEL FROM CLOSE

@pytest.mark.parametrize("df0", [25e6, -25e6])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_models_first_pair_lands_where_it_is_placed(df0, sign):
    off, settled = loop_full.model_run(PARAMS, df0, sign * loop_full.PHASE_ERROR, cycles=40)
    assert off[0] - settled == pytest.approx(sign * 318.31e-12, abs=0.1e-12)


def test_the_phase_error_is_a_quarter_radian_at_125_mhz():
    assert loop_full.PHASE_ERROR == pytest.approx(0.25 / (2 * math.pi * 125e6))


def test_the_length_takes_the_worse_sign_either_way():
    lengths = {}
    for df0 in (40e6, -40e6):
        for sign in (1, -1):
            off, settled = loop_full.model_run(PARAMS, df0, sign * loop_full.PHASE_ERROR)
            lengths[df0, sign] = loop_full.cycles_to_left(off, settled)
    for df0 in (40e6, -40e6):
        sign, cycles, _, _ = loop_full.model_length(PARAMS, df0, loop_full.PHASE_ERROR)
        assert cycles == max(lengths[df0, 1], lengths[df0, -1])
        assert lengths[df0, sign] == cycles
    # a fast VCO and fb late, or a slow one and fb early, add up
    assert loop_full.model_length(PARAMS, 40e6, loop_full.PHASE_ERROR)[0] == 1
    assert loop_full.model_length(PARAMS, -40e6, loop_full.PHASE_ERROR)[0] == -1


def test_a_larger_frequency_error_needs_more_cycles():
    near = loop_full.model_length(PARAMS, 5e6, loop_full.PHASE_ERROR)[1]
    far = loop_full.model_length(PARAMS, 60e6, loop_full.PHASE_ERROR)[1]
    assert far > near + 30


def test_a_first_edge_outside_the_period_raises():
    with pytest.raises(SimError):
        loop_full.model_run(dict(PARAMS, t_div=0.05e-9), 0.0, 0.4e-9, cycles=40)


# THE DECK'S HOLD STATE AND LOG

HOLD = dict(hold_vctrl_v=0.893, hold_c1_v=0.893, hold_fb_period_s=7.96e-9, ref_path_s=0.21e-9)


def test_the_hold_state_gives_the_vco_frequency():
    hold = loop_full.hold_state(HOLD)
    assert hold["f_vco"] == pytest.approx(32 / 7.96e-9)
    assert hold["vctrl"] == 0.893


@pytest.mark.parametrize("change", [dict(hold_fb_period_s=2.5e-9), dict(hold_vctrl_v=-1.0),
                                    dict(ref_path_s=5e-9)])
def test_a_hold_state_out_of_range_raises(change):
    with pytest.raises(SimError):
        loop_full.hold_state(dict(HOLD, **change))


def test_a_hold_state_with_a_figure_missing_raises():
    figures = dict(HOLD)
    del figures["hold_fb_period_s"]
    with pytest.raises(SimError):
        loop_full.hold_state(figures)


LOG = """Circuit: * olas loop bench: whole loop from the logic's preset, 0.25 rad at CLOSE
1 : condition met: stop  when time = 8e-08
doAnalyses: pause requested
tran simulation interrupted
hold_vctrl_v = 0.893
close_ns = 84.2
"""


def test_a_clean_log_gives_its_figures():
    figures, _ = loop_full.check_log("deck", LOG, 0, 1)
    assert figures == dict(hold_vctrl_v=0.893, close_ns=84.2)


@pytest.mark.parametrize("log, code, stops", [
    (LOG, 0, 2),
    (LOG, 1, 1),
    (LOG + "Error: no such vector v(fb)\n", 0, 1),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", 0, 1),
])
def test_a_failed_or_cut_run_raises(log, code, stops):
    with pytest.raises(SimError):
        loop_full.check_log("deck", log, code, stops)


def test_progress_pauses_fall_inside_the_run():
    t_end = loop_full.T_ALIGN + 130 * loop_full.TREF
    marks = loop_full.checkpoints(t_end, every=50)
    assert marks == pytest.approx([loop_full.T_ALIGN + 50 * loop_full.TREF,
                                   loop_full.T_ALIGN + 100 * loop_full.TREF])
    assert loop_full.checkpoints(loop_full.T_ALIGN + 50.5 * loop_full.TREF, every=50) == []
