import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402
import olas_model  # noqa: E402
from olas_spice import SimError  # noqa: E402

T = loop.TREF
# the loop at tt as the loop bench measured it (C2 with C(vctrl), run B's reference)
TT = dict(icp=140.4e-6, r=9.61e3, c1=54.5e-12, c2=1.5e-12 + 1.81e-12, kvco=326e6, n=32,
          fref=loop.FREF * (1 - 0.0055), t_div=0.46e-9)
STEP = 0.5e-9


def run_b(params, before=4, after=41, base=0.8e-12, step=STEP):
    """Offsets as run B gives them, made by the model at params."""
    _, off, _ = olas_model.step_response(step=step, cycles_before=before, cycles_after=after, **params)
    return base + off


# OVERSHOOT

def test_overshoot_of_a_known_response():
    after = np.array([-500, -200, -40, 0, 35, 60, 20, 0]) * 1e-12
    assert loop.overshoot_pct(after, STEP) == pytest.approx(12.0, abs=1e-9)
    assert loop.overshoot_pct(-after, -STEP) == pytest.approx(12.0, abs=1e-9)
    assert loop.overshoot_pct(np.array([-500, -100, -10, 0]) * 1e-12, STEP) == 0.0


def test_the_largest_overshoot_in_either_order():
    first = np.array([-500, 0, 60, 0, 40, 0]) * 1e-12
    last = np.array([-500, 0, 40, 0, 60, 0]) * 1e-12
    for after in (first, last):
        assert loop.overshoot_pct(after, STEP) == pytest.approx(12.0, abs=1e-9)


def test_a_garbled_or_empty_response_has_no_overshoot():
    with pytest.raises(SimError):
        loop.overshoot_pct(np.array([-500e-12, np.nan, 10e-12]), STEP)
    with pytest.raises(SimError):
        loop.overshoot_pct(np.array([]), STEP)
    with pytest.raises(SimError):
        loop.overshoot_pct(np.array([-500e-12, 10e-12]), 0.0)


# THE STEP'S RESPONSE FROM THE RUN

def test_the_response_is_taken_from_the_cycles_before_the_step():
    x = np.concatenate([np.full(4, 3e-12), [-497e-12, 3e-12]])
    assert loop.step_after(x, 4) == pytest.approx([-500e-12, 0.0], abs=1e-18)
    x[1] = np.nan
    with pytest.raises(SimError):
        loop.step_after(x, 4)


def test_every_cycle_after_the_step_is_compared():
    # a gap that shows only at cycle 38 still counts in full
    off = run_b(TT)
    late = off.copy()
    late[4 + 38] += 0.1 * STEP
    assert loop.step_gap(off, 4, STEP, TT) < 0.01
    assert loop.step_gap(late, 4, STEP, TT) == pytest.approx(10.0, abs=0.01)


# NATURAL FREQUENCY AND DAMPING

def test_natural_frequency_and_damping_of_known_values():
    # Icp Kvco / (N C1) = 1e-4 * 4e8 / (32 * 50e-12) = 2.5e13: wn = 5e6 rad/s
    fn, zeta = loop.natural(dict(icp=1e-4, kvco=4e8, n=32, c1=50e-12, r=10e3))
    assert fn == pytest.approx(5e6 / (2 * np.pi), rel=1e-12)
    assert zeta == pytest.approx(10e3 * 50e-12 * 5e6 / 2, rel=1e-12)


# THE MODEL'S LOOP FITTED TO THE RESPONSE

def test_the_models_own_response_fits_back_to_its_loop():
    got = loop.step_figures(run_b(TT), 4, STEP, TT)
    assert got["gain_fit_run_b"] == pytest.approx(1.0, abs=1e-3)
    assert got["c1_fit_run_b"] == pytest.approx(1.0, abs=1e-3)
    assert got["peaking_fit_run_b_db"] == pytest.approx(got["peaking_model_db"], abs=0.01)
    assert got["step_overshoot_run_b_pct"] == pytest.approx(got["step_overshoot_model_pct"], abs=0.01)
    assert got["fn_fit_run_b_mhz"] == pytest.approx(got["fn_model_mhz"], rel=1e-3)
    assert got["fit_resid_run_b_pct"] < 0.01 and got["step_cycles_run_b"] == 41


def test_a_loop_with_a_third_of_c1_is_told_apart():
    # the design review, R-27: C1 at 0.35 of the circuit's
    off = run_b(dict(TT, c1=0.35 * TT["c1"]))
    got = loop.step_figures(off, 4, STEP, TT)
    assert got["peaking_fit_run_b_db"] > 2.0
    assert got["step_overshoot_run_b_pct"] - got["step_overshoot_model_pct"] > 5.0
    assert got["c1_fit_run_b"] == pytest.approx(0.35, rel=0.01)
    assert got["zeta_fit_run_b"] < got["zeta_model"]
    assert loop.step_gap(off, 4, STEP, TT) > 10.0


def test_twice_the_loop_gain_is_told_apart():
    got = loop.step_figures(run_b(dict(TT, kvco=2 * TT["kvco"])), 4, STEP, TT)
    assert got["gain_fit_run_b"] == pytest.approx(2.0, rel=0.01)
    assert got["fn_fit_run_b_mhz"] == pytest.approx(np.sqrt(2) * got["fn_model_mhz"], rel=0.01)


def test_a_short_or_garbled_response_cannot_be_fitted():
    with pytest.raises(SimError):
        loop.step_figures(run_b(TT, after=20), 4, STEP, TT)
    off = run_b(TT)
    off[20] = np.nan
    with pytest.raises(SimError):
        loop.step_figures(off, 4, STEP, TT)


def test_a_response_the_model_cannot_make_fails_the_fit():
    # a step the loop moves away from: no gain or C1 within bounds reaches it
    after = -STEP * (1 + 0.05 * np.arange(41))
    with pytest.raises(SimError, match="does not fit"):
        loop.fit_step(after, STEP, TT)


# POWER OF EACH BLOCK

def supplies(currents, t_end=16e-9):
    t = np.linspace(0, t_end, 1601)
    waves = {"time": t}
    for name, amps in currents.items():
        waves[loop.PROBE.format(name)] = np.full_like(t, amps) + 0.2 * amps * np.sin(2 * np.pi * t / 4e-9)
    return t, waves


CURRENTS = dict(bias=0.37e-3, vco=5.3e-3, div=1.9e-3, buf=7.9e-3, pfd=0.03e-3, cp=0.37e-3)


def test_power_of_each_block_from_its_probe():
    t, waves = supplies(CURRENTS)
    power = loop.block_power(t, waves, 1.8, 0.0, 16e-9)
    for name, amps in CURRENTS.items():
        assert power[name] == pytest.approx(1.8 * amps, rel=1e-4)


@pytest.mark.parametrize("name", ["buf", "pfd"])
def test_a_reversed_probe_fails_with_its_block(name):
    t, waves = supplies(dict(CURRENTS, **{name: -CURRENTS[name]}))
    with pytest.raises(SimError, match=f"block {name}: mean supply current"):
        loop.block_power(t, waves, 1.8, 0.0, 16e-9)


def test_a_dead_or_missing_probe_fails():
    t, waves = supplies(dict(CURRENTS, cp=0.0))
    with pytest.raises(SimError, match="block cp"):
        loop.block_power(t, waves, 1.8, 0.0, 16e-9)
    t, waves = supplies({k: v for k, v in CURRENTS.items() if k != "div"})
    with pytest.raises(SimError, match="block div: no supply probe"):
        loop.block_power(t, waves, 1.8, 0.0, 16e-9)
    t, waves = supplies(CURRENTS)
    waves[loop.PROBE.format("vco")][5] = np.nan
    with pytest.raises(SimError, match="block vco"):
        loop.block_power(t, waves, 1.8, 0.0, 16e-9)


# RUN T'S NAME

def test_run_ts_figure_says_what_it_ran():
    assert loop.run_t_name(70) == "lock_run_t_calibrated_30ps_70cycles"
    assert loop.run_t_name(80, error=100e-12) == "lock_run_t_calibrated_100ps_80cycles"
