import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import olas_model as om  # noqa: E402
from olas_spice import SimError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0 = 4e9


def sine(t_end=40e-9, step=5e-12, f=F0, amp=0.9, phase=0.0):
    t = np.arange(0, t_end, step)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


# EDGES AND FREQUENCY

def test_crossings_of_a_sine_rising_and_falling():
    t, v = sine(phase=0.3)
    up = blocks.crossings(t, v)
    down = blocks.crossings(t, v, rising=False)
    k = np.arange(1, 10)
    assert up[:9] == pytest.approx((k - 0.3 / (2 * np.pi)) / F0, abs=2e-14)
    assert down[:9] == pytest.approx((k - 0.5 - 0.3 / (2 * np.pi)) / F0, abs=2e-14)


def test_frequency_and_peak_of_a_sine():
    t, v = sine(amp=0.7)
    assert blocks.frequency(t, v, 3e-9, 6e-9) == pytest.approx(F0, rel=1e-6)
    assert blocks.peak(t, v, 3e-9, 6e-9) == pytest.approx(0.7, rel=3e-3)


def test_no_oscillation_fails():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(SimError):
        blocks.frequency(t, 1e-3 * np.ones(len(t)), 3e-9, 6e-9)
    with pytest.raises(SimError):
        blocks.crossings([0.0], [1.0])


def test_pulse_widths():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.where((t > 2e-9) & (t < 2.4e-9) | (t > 10e-9) & (t < 10.25e-9), 1.8, 0.0)
    assert blocks.pulse_widths(t, v, 0.9) == pytest.approx([0.4e-9, 0.25e-9], abs=2e-12)


def test_cycles_between_and_window():
    tc = np.arange(100) / F0
    assert blocks.cycles_between(tc, 1.1e-9, 11.1e-9) == pytest.approx(40.0)
    with pytest.raises(SimError):
        blocks.cycles_between(tc, 1e-9, 30e-9)


# CAPACITANCE FROM A STEP

def stepped_source(c, dv, leak=-0.5e-6, ripple=1e-3, t_step=6.5e-9):
    """A tank sine and the current of a vctrl source that steps by dv at
    t_step (0.5 ns ramp) into c, with a ripple at 2 f0 and a leakage."""
    t, vd = sine(t_end=22e-9)
    ramp = np.clip((t - t_step) / 0.5e-9, 0, 1)
    dq = c * dv * np.gradient(ramp, t)
    i = -(dq + leak) + ripple * np.sin(4 * np.pi * F0 * t)
    return t, vd, i


@pytest.mark.parametrize("dv", [0.05, -0.05])
def test_step_capacitance_known(dv):
    t, vd, i = stepped_source(0.9e-12, dv)
    c, leak = blocks.step_capacitance(t, vd, i, 3e-9, 6.5e-9, 21.5e-9, dv)
    assert c == pytest.approx(0.9e-12, rel=0.01)
    assert leak == pytest.approx(-0.5e-6, rel=0.02)


def test_step_capacitance_catches_a_wrong_step():
    t, vd, i = stepped_source(0.9e-12, 0.05)
    c, _ = blocks.step_capacitance(t, vd, i, 3e-9, 6.5e-9, 21.5e-9, 0.1)
    assert c == pytest.approx(0.45e-12, rel=0.01)


def test_step_capacitance_without_cycles_fails():
    t = np.arange(0, 22e-9, 5e-12)
    with pytest.raises(SimError):
        blocks.step_capacitance(t, np.ones(len(t)), np.zeros(len(t)), 3e-9, 6.5e-9, 21.5e-9, 0.05)


# SETTLING AND START-UP

def test_settled_after():
    t = np.arange(0, 500e-9, 1e-9)
    v = 0.9 - 0.9 * np.exp(-t / 50e-9)
    got = blocks.settled_after(t, v, 5e-3, final=0.9)
    assert got == pytest.approx(50e-9 * math.log(0.9 / 5e-3), abs=1.1e-9)
    with pytest.raises(SimError):
        blocks.settled_after(t, v, 5e-3, final=0.5)


def test_frequency_bins():
    tc = np.arange(400) / F0
    centres, f = blocks.frequency_bins(tc, 0.0, 100e-9)
    assert len(centres) == 10
    assert f == pytest.approx(np.full(10, F0), rel=1e-9)


@pytest.mark.parametrize("a", [-30e6, 30e6])
def test_tail_fit_of_an_exponential(a):
    t = np.arange(300e-9, 400e-9, 10e-9)
    df = a * np.exp(-(t - 400e-9) / 200e-9)
    got_a, tau = blocks.tail_fit(t, df, 400e-9)
    assert got_a == pytest.approx(a, rel=1e-6)
    assert tau == pytest.approx(200e-9, rel=1e-6)


@pytest.mark.parametrize("df", [np.array([5e6, -5e6, 5e6]), np.array([1e6, 2e6, 4e6]),
                                np.array([3e6, -3e6, 3e6, -3e6])])
def test_tail_that_does_not_decay_fails(df):
    t = np.arange(len(df)) * 10e-9
    with pytest.raises(SimError):
        blocks.tail_fit(t, df, t[-1])


SCATTER = np.array([0.4e6, -0.3e6, 0.2e6, -0.3e6])


@pytest.mark.parametrize("offset", [1.7e6, -1.7e6, 0.0])
def test_tail_settled_within_resolution_is_its_mean(offset):
    t = 326e-9 + np.arange(4) * 10e-9
    a, tau = blocks.tail_fit(t, offset + SCATTER, 361e-9)
    assert a == pytest.approx(offset, abs=1e3)
    assert math.isinf(tau)


def test_tail_decay_crossing_zero_within_resolution():
    t = np.arange(6) * 10e-9
    df = np.array([-12e6, -6e6, -3e6, -1.5e6, -0.4e6, 0.3e6])
    a, tau = blocks.tail_fit(t, df, t[-1])
    assert a < 0 and 5e-9 < tau < 40e-9


@pytest.mark.parametrize("centres, df", [
    (np.array([0.0, 10e-9, 20e-9]), np.array([1e6, np.nan, 1e6])),
    (np.array([0.0, 10e-9]), np.array([1e6, 1e6, 1e6])),
    (np.array([0.0, 10e-9]), np.array([1e6, 1e6]))])
def test_garbled_tail_fails(centres, df):
    with pytest.raises(SimError):
        blocks.tail_fit(centres, df, 20e-9)


def test_window_cycles_with_a_settled_error():
    f_ref, a = 3.8e9, 1.7e6
    tc = np.arange(0, 400e-9, 1 / (f_ref + a))
    got = blocks.window_cycles(tc, 100e-9, 900e-9, f_ref, (a, math.inf))
    assert got == pytest.approx(800e-9 * (f_ref + a), abs=0.02)


def jittered_crossings(f, t_end, rms=0.2e-12, seed=3):
    n = int(t_end * f)
    return np.arange(n) / f + np.random.default_rng(seed).normal(0, rms, n)


def test_settled_frequency_known():
    tc = jittered_crossings(3.8e9, 100e-9)
    assert blocks.settled_frequency(tc, 60e-9, 100e-9) == pytest.approx(3.8e9, rel=2e-5)


@pytest.mark.parametrize("swing", [5e6, -5e6])
def test_settled_frequency_of_a_run_still_moving_fails(swing):
    t = np.arange(0, 100e-9, 1e-12)
    f = 3.8e9 + swing * np.cos(2 * np.pi * t / 40e-9)
    phase = np.cumsum(f) * 1e-12
    tc = blocks.crossings(t, np.sin(2 * np.pi * phase))
    with pytest.raises(SimError):
        blocks.settled_frequency(tc, 60e-9, 100e-9)


def reference_crossings(offset, tau, f=3.8e9, t_end=blocks.T_REFERENCE, step=1e-12):
    t = np.arange(0, t_end, step)
    cycles = f * t + offset * tau * (1 - np.exp(-t / tau))
    return blocks.crossings(t, np.sin(2 * np.pi * cycles))


@pytest.mark.parametrize("offset", [160e6, -160e6])
def test_reference_read_after_its_start(offset):
    # 2.5 MHz off in the 20 to 30 ns bin, as the start from the table's state at tt 125 C
    tc = reference_crossings(offset, 6e-9)
    f = blocks.settled_frequency(tc, blocks.T_REFERENCE_FROM, blocks.T_REFERENCE)
    assert f == pytest.approx(3.8e9, abs=0.4e6)
    with pytest.raises(SimError):
        blocks.settled_frequency(tc, 20e-9, blocks.T_REFERENCE)


def test_settled_frequency_without_crossings_fails():
    with pytest.raises(SimError):
        blocks.settled_frequency(np.array([1e-9, 2e-9]), 60e-9, 100e-9)
    with pytest.raises(SimError):
        blocks.settled_frequency(np.full(400, np.nan), 60e-9, 100e-9)


# SETTLED STATE

def write_state(folder, f, drift=0.0, step=12.5e-12):
    t = np.arange(0, blocks.T_STATE, step)
    phase = np.cumsum(f + drift * t / blocks.T_STATE) * step
    np.savetxt(os.path.join(folder, "state.txt"), np.column_stack([t, 0.9 * np.sin(2 * np.pi * phase)]))


@pytest.mark.parametrize("f", [3.46e9, 4.45e9])
def test_check_state_reads_the_settled_frequency(tmp_path, f):
    write_state(str(tmp_path), f)
    assert blocks.check_state(str(tmp_path)) == pytest.approx(f, rel=1e-4)


@pytest.mark.parametrize("drift", [20e6, -20e6])
def test_check_state_of_a_run_still_moving_fails(tmp_path, drift):
    write_state(str(tmp_path), 3.8e9, drift=drift)
    with pytest.raises(SimError):
        blocks.check_state(str(tmp_path))


def test_check_state_without_its_file_fails(tmp_path):
    with pytest.raises(SimError):
        blocks.check_state(str(tmp_path))


def test_settling_run_sets_the_code_after_each_reset():
    lines = blocks._settle(params="alterparam v0 = 0.9", alters="alter vb3 dc = 1.8").splitlines()
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    alters = [k for k, line in enumerate(lines) if line.startswith("alter vb3")]
    assert len(resets) == 2 and [k - 1 for k in alters] == resets
    assert lines.index("alterparam v0 = 0.9") < resets[0]


def test_read_state_known_line():
    log = "Note: op\nstate 0.7198 1.2131 0.8833 0.4162\ntcycles = 1.5e-09\n"
    assert blocks.read_state(log) == pytest.approx({"vt": 0.7198, "gb": 1.2131, "gg": 0.8833, "tr": 0.4162})


@pytest.mark.parametrize("log", ["no state here\n", "state 0.7 1.2 0.8\n", "state 0.7 1.2 x 0.4\n",
                                 "state 0.7 1.2 0.8 0.4\nstate 0.7 1.2 0.8 0.4\n", "state 0.7 nan 0.8 0.4\n"])
def test_read_state_missing_or_garbled_fails(log):
    with pytest.raises(SimError):
        blocks.read_state(log)


def test_table_state_without_a_log_fails(tmp_path):
    with pytest.raises(SimError):
        blocks.table_state(str(tmp_path))


def test_points_from_a_state_need_the_frequency_for_the_kick():
    with pytest.raises(SimError):
        blocks.vco_points(None, "unused", 6, [0.9], state={"vt": 0.7, "gb": 1.2, "gg": 0.9, "tr": 0.4})


# DIVIDER WALK

def test_divider_walk_adds_each_stage():
    step = 1e-12
    t = np.arange(0, 40e-9, step)
    vdd = 1.8
    tank = np.sin(2 * np.pi * F0 * t)
    falls = (np.arange(1, 200) - 0.5) / F0                      # tank falling crossings

    def square(period, delay, origin):
        phase = ((t - origin - delay) / period) % 1.0
        return np.where(phase < 0.5, 1.0, -1.0)

    cml = square(2 / F0, 40e-12, falls[0])
    stages, origin, delay, total = [], falls[0] + 40e-12, 60e-12, 40e-12 + 60e-12
    k0 = vdd / 2 * (1 + square(2 / F0, delay, origin))
    stages.append(k0)
    period = 2 / F0
    for d in (80e-12, 90e-12, 100e-12, 110e-12):
        origin, period = origin + delay, 2 * period
        delay = d
        total += d
        stages.append(vdd / 2 * (1 + square(period, delay, origin)))
    fb = stages.pop()
    got_delay, ratio = blocks.divider_walk(t, tank, cml, stages[::-1], fb, vdd)
    assert got_delay == pytest.approx(total, abs=3e-12)
    assert ratio == pytest.approx(32, abs=1e-3)


def test_divider_walk_without_fb_edges_fails():
    t = np.arange(0, 10e-9, 1e-12)
    flat = np.zeros(len(t))
    with pytest.raises(SimError):
        blocks.divider_walk(t, np.sin(2 * np.pi * F0 * t), flat, [flat] * 4, flat, 1.8)


# WAVEFORM FILES

def test_garbled_wrdata_fails():
    with pytest.raises(SimError):
        blocks.read_columns(os.path.join(CASES, "wrdata_garbled.txt"), 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SimError):
        blocks.read_columns(str(tmp_path / "none.txt"), 2)


def test_startup_times_follow_the_sequencer_windows():
    p = dict(VCO_WAIT=8, W_GAP=6, W_READ=2, W_COARSE=4)
    t_class, t_open, t_close, t_run = blocks.startup_times(p, 125e6, 100e-9)
    assert t_class == pytest.approx(33e-9)
    assert t_open == pytest.approx(97e-9)
    assert t_close == pytest.approx(129e-9)
    assert t_run == pytest.approx(197e-9)
    slower = blocks.startup_times(p, 62.5e6, 100e-9)
    assert slower[2] - slower[1] == pytest.approx(2 * (t_close - t_open))


def test_startup_times_of_the_logic_at_125_mhz():
    t_class, t_open, _, _ = blocks.startup_times(om.rtl_params(), 125e6, 100e-9)
    assert t_class == pytest.approx(129e-9)
    assert t_open == pytest.approx(289e-9)


def test_startup_times_need_the_window_lengths():
    with pytest.raises(KeyError):
        blocks.startup_times(dict(VCO_WAIT=2, W_GAP=1, W_READ=0), 125e6, 100e-9)
    with pytest.raises(KeyError):
        blocks.startup_times(dict(VCO_WAIT=2, W_GAP=1, W_COARSE=4), 125e6, 100e-9)


# SETTLED READ AND THE PUMP'S PHASE GAIN

def _sine(f, t1=30e-9, drift=0.0, step=2e-12):
    t = np.arange(0, t1, step)
    phase = 2 * np.pi * (f * t + 0.5 * drift * t * t)
    return t, np.sin(phase)


def test_settled_read_of_a_steady_sine():
    t, v = _sine(3.99e9)
    assert blocks.settled_read(t, v, 20e-9, 30e-9) == pytest.approx(3.99e9, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_read_still_moving_fails(sign):
    slow = sign * 1e6 / 5e-9                  # halves 1 MHz apart
    t, v = _sine(3.99e9, drift=slow)
    assert blocks.settled_read(t, v, 20e-9, 30e-9, tol=2e6) == pytest.approx(3.99e9 + slow * 25e-9, rel=2e-5)
    t, v = _sine(3.99e9, drift=3 * slow)
    with pytest.raises(SimError):
        blocks.settled_read(t, v, 20e-9, 30e-9, tol=2e6)


def test_settled_read_of_a_short_run_fails():
    t, v = _sine(3.99e9, t1=21e-9)
    with pytest.raises(SimError):
        blocks.settled_read(t, v, 20e-9, 30e-9)


def test_phase_gain_known_and_its_sign():
    dt = 200e-12
    q_early, q_late = -2e-15 - 120e-6 * dt, -2e-15 + 120e-6 * dt
    assert blocks.phase_gain(q_early, q_late, dt) == pytest.approx(120e-6)
    with pytest.raises(SimError):
        blocks.phase_gain(q_late, q_early, dt)
    with pytest.raises(SimError):
        blocks.phase_gain(float("nan"), q_late, dt)


def test_last_cycle_charge_of_a_pulse():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t > 6e-9) & (t < 6.5e-9), 100e-6, 0.0)
    assert blocks.last_cycle_charge(t, i, 5e-9) == pytest.approx(50e-15, rel=0.02)
    assert blocks.last_cycle_charge(t, i, 7e-9) == pytest.approx(0.0, abs=1e-18)
