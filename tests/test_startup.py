import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import olas_model as om  # noqa: E402
import startup  # noqa: E402
from olas_spice import SimError  # noqa: E402

P = om.rtl_params()
STEP = 5e-12


def clock(f, t_end, t0=0.0, step=STEP):
    t = np.arange(0, t_end, step)
    return t, 0.9 * (1 + np.tanh(np.sin(2 * np.pi * f * (t - t0)) / 0.05))


# SCHEDULE AND SEARCH

def test_windows_are_the_logics():
    got = startup.windows(P)
    assert [(a, b) for a, b, _ in got] == om.search_windows(P)
    assert [c - b for _, b, c in got] == [P["W_READ"]] * 5


def test_search_steps_match_band_search_on_floor_counts():
    f_mid = 4500e6 - 70e6 * np.arange(16)
    for fref in (120e6, 125e6):
        def count(step, code):
            window = P["W_COARSE"] if step < 2 else P["W_FINE"]
            return om.window_count(f_mid[code], fref, window, 32)
        trials, end = startup.search_steps(count, P)
        assert end == om.band_search(lambda code, window: om.window_count(f_mid[code], fref, window, 32), P)
        assert trials[0] == 8 and len(trials) == 5


def test_search_steps_follow_a_wrong_first_count():
    # a first window that counts 102 on code 8 keeps bit 3, as the gate
    # coil's mode did at ff -40 C, and the search stays in the upper half
    f_mid = 4500e6 - 70e6 * np.arange(16)       # code 7 at 4010 MHz
    def count(step, code):
        window = P["W_COARSE"] if step < 2 else P["W_FINE"]
        return 102 if step == 0 else om.window_count(f_mid[code], 125e6, window, 32)
    trials, (end, fail) = startup.search_steps(count, P)
    assert trials[:2] == [8, 12]
    assert end >= 8
    clean, _ = startup.search_steps(lambda s, c: om.window_count(
        f_mid[c], 125e6, P["W_COARSE"] if s < 2 else P["W_FINE"], 32), P)
    assert clean[1] == 4


def test_search_steps_at_the_band_ends():
    high = 5200e6 - 30e6 * np.arange(16)
    low = 3900e6 - 30e6 * np.arange(16)
    for f_mid, want in ((high, (15, True)), (low, (0, True))):
        def count(step, code):
            window = P["W_COARSE"] if step < 2 else P["W_FINE"]
            return om.window_count(f_mid[code], 125e6, window, 32)
        assert startup.search_steps(count, P)[1] == want


# COUNTS

def test_edges_in_counts_half_open_windows():
    edges = np.arange(1, 11) * 8e-9
    assert startup.edges_in(edges, 8e-9, 40e-9) == 4
    assert startup.edges_in(edges, 8e-9 + 1e-12, 40e-9 + 1e-12) == 4
    assert startup.edges_in(edges, 0, 8e-9) == 0


def test_fractional_count_of_a_clock():
    t, v = clock(125e6, 200e-9, t0=1.3e-9)
    edges = startup.rising(t, v, 0.9)
    got = startup.fractional_count(edges, 20e-9, 148e-9)
    assert got == pytest.approx(16.0, abs=1e-3)
    t, v = clock(250e6, 200e-9)
    assert startup.fractional_count(startup.rising(t, v, 0.9), 20e-9, 148e-9) == pytest.approx(32.0, abs=1e-3)


def test_fractional_count_outside_the_edges_fails():
    t, v = clock(125e6, 100e-9)
    edges = startup.rising(t, v, 0.9)
    with pytest.raises(SimError):
        startup.fractional_count(edges, 20e-9, 150e-9)
    with pytest.raises(SimError):
        startup.fractional_count(edges[:1], 0, 1e-9)


# MODE

def two_modes(t_switch, f_first=15.4e9, f_then=3.84e9, t_end=205e-9, amp=0.5):
    t = np.arange(0, t_end, STEP / 2)
    f = np.where(t < t_switch, f_first, f_then)
    phase = 2 * np.pi * np.cumsum(f) * (STEP / 2)
    return t, amp * np.sin(phase)


@pytest.mark.parametrize("t_switch", [60e-9, 120e-9])
def test_mode_time_of_a_start_in_the_gate_coils_mode(t_switch):
    t, v = two_modes(t_switch)
    outside, bins = startup.mode_time(t, v, 0.0, 200e-9)
    assert outside == pytest.approx(t_switch, abs=startup.MODE_BIN)
    assert bins[0][1] == pytest.approx(15.4e9, rel=0.02)


def test_mode_time_of_a_clean_start_and_of_a_quiet_tank():
    t, v = two_modes(0.0)
    assert startup.mode_time(t, v, 0.0, 200e-9)[0] == 0.0
    assert startup.mode_time(t, 0.05 * v, 0.0, 200e-9)[0] == 0.0
    t, v = two_modes(0.0, f_then=5.2e9)
    assert startup.mode_time(t, v, 0.0, 200e-9)[0] == pytest.approx(200e-9)


def test_mode_time_of_a_start_from_ringing():
    # millivolt ringing at 11 GHz, then the tank mode growing in: the bin
    # that holds both must count the tank's cycles alone
    t = np.arange(0, 205e-9, STEP / 2)
    ring = 2e-3 * np.sin(2 * np.pi * 11e9 * t)
    grow = np.clip((t - 52.5e-9) / 2e-9, 0, 1) * 0.6 * np.sin(2 * np.pi * 3.9e9 * t)
    assert startup.mode_time(t, ring + grow, 0.0, 200e-9)[0] == 0.0
    assert startup.mode_time(t, 60 * ring + grow, 0.0, 200e-9)[0] >= 50e-9     # 0.12 V of it is a mode


def test_swing_crossings_need_the_swing():
    t = np.arange(0, 20e-9, STEP)
    v = np.sin(2 * np.pi * 4e9 * t)
    got = startup.swing_crossings(t, v, 0.05)
    assert len(got) == 79 and np.allclose(np.diff(got), 0.25e-9, rtol=1e-3)
    assert len(startup.swing_crossings(t, 0.04 * v, 0.05)) == 0
    assert len(startup.swing_crossings(t, -v, 0.05)) == 80         # it falls first


def test_mode_time_of_a_short_or_garbled_waveform_fails():
    t, v = two_modes(0.0)
    with pytest.raises(SimError):
        startup.mode_time(t, v, 0.0, 300e-9)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(SimError):
        startup.mode_time(t, bad, 0.0, 100e-9)
    with pytest.raises(SimError):
        startup.mode_time(t[:-1], v, 0.0, 100e-9)


def test_read_frequency_of_a_settled_and_a_moving_tone():
    t = np.arange(0, 60e-9, STEP)
    assert startup.read_frequency(t, np.sin(2 * np.pi * 3.9e9 * t), 30e-9, 60e-9) == pytest.approx(3.9e9, rel=1e-5)
    f = 3.9e9 + 0.4e6 * (t / 1e-9)                  # 12 MHz over the read
    phase = 2 * np.pi * np.cumsum(f) * STEP
    with pytest.raises(SimError):
        startup.read_frequency(t, np.sin(phase), 30e-9, 60e-9)


# DECK PIECES

def test_bank_pwl_steps_through_the_codes():
    lines = startup.bank_pwl([8, 12, 13], 300e-9, 60e-9, 1.8).splitlines()
    assert lines[3].startswith("Vbank3 lb3 0 pwl(0 1.8 ")
    b2 = lines[2].split("pwl(")[1].rstrip(")").split()
    values = [float(x) for x in b2[1::2]]
    assert values[0] == 0 and values[-1] == 1.8
    b0 = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()[1::2]]
    assert b0[-1] == 1.8 and b0[-3] == 0


def test_search_control_pauses_at_ready_and_each_coarse_window():
    text = startup.search_control(1.8, P)
    assert text.count("stop when") == 2 + startup.COARSE
    assert text.count("resume") == 1 + startup.COARSE
    assert "window1_count" in text and "window2_count" not in text
    # a stop condition compares a node with a number: a vector's name there
    # never matches, and the run goes on with the VCO off
    assert "stop when v(ready) > 0.9000\n" in text


# FINE DECISIONS FROM THE OWN MODE

def test_own_codes_cover_the_fine_decisions_and_the_bound():
    assert startup.own_codes([8, 4], 4) == [8, 4, 3, 5, 6, 7, 9]
    assert startup.own_codes([8, 12], 12) == [8, 12, 11, 13, 14, 15]
    assert startup.own_codes([8, 4], 0) == [8, 4, 0, 1, 2, 3, 5]


def test_fine_ends_on_a_clean_table_are_band_search():
    f_mid = 4500e6 - 70e6 * np.arange(16)          # code 7 at 4010 MHz, 128.3 counts
    f_own = {c: f_mid[c] for c in range(16)}
    coarse = [om.window_count(f_mid[8], 125e6, 64, 32), om.window_count(f_mid[4], 125e6, 64, 32)]
    ends, end = startup.fine_ends(coarse, f_own, P)
    assert end == om.band_search(lambda code, window: om.window_count(f_mid[code], 125e6, window, 32), P)
    assert end in ends


def test_fine_ends_after_a_wrong_first_count_stay_in_the_upper_half():
    f_mid = 4500e6 - 70e6 * np.arange(16)
    f_own = {c: f_mid[c] for c in range(16)}
    ends, end = startup.fine_ends([102, om.window_count(f_mid[12], 125e6, 64, 32)], f_own, P)
    assert end[0] == 8 and all(code >= 8 for code, _ in ends)


def test_fine_ends_without_a_code_read_fail():
    f_mid = 4500e6 - 70e6 * np.arange(16)
    f_own = {c: f_mid[c] for c in (8, 4)}
    with pytest.raises(SimError):
        startup.fine_ends([60, 63], f_own, P)


# RAIL TAIL (blocks)

def test_rail_tail_of_an_exponential():
    t = np.linspace(0, 12e-6, 600)
    v = 1.2 - 0.05 * np.exp(-t / 2.7e-6)
    assert blocks.rail_tail(t, v, 1.2, 1e-6) == pytest.approx(2.7e-6, rel=1e-3)
    assert blocks.rail_tail(t, 2.4 - v, 1.2, 1e-6) == pytest.approx(2.7e-6, rel=1e-3)


def test_rail_tail_within_the_floor_is_flat():
    t = np.linspace(0, 12e-6, 600)
    assert blocks.rail_tail(t, 1.2 + 1e-4 * np.exp(-t / 1e-6), 1.2, 1e-6) == np.inf


def test_rail_tail_that_grows_or_swings_fails():
    t = np.linspace(0, 12e-6, 600)
    with pytest.raises(SimError):
        blocks.rail_tail(t, 1.2 + 0.01 * np.exp(t / 5e-6), 1.2, 1e-6)
    with pytest.raises(SimError):
        blocks.rail_tail(t, 1.2 + 0.01 * np.cos(t / 1e-6), 1.2, 1e-6)
    with pytest.raises(SimError):
        blocks.rail_tail(t[:10], 1.2 + 0.01 * np.exp(-t[:10]), 1.2, 1e-6)


# OPERATING POINT FROM RESET

WRNODEV = "".join(f".ic v(xb.n{k}) = {0.1 * k:g}\n" for k in range(60)) + \
    "".join(f".ic v(xv.m{k}) = {0.2 + 0.01 * k:g}\n" for k in range(60)) + \
    ".ic v(ivco) = 0.5\n.ic v(ready) = 0\n.ic v(xcp.q) = 0.9\n.ic v(vctrl) = 0.9\n"


def test_reset_nodesets_renamed_into_the_pll():
    text = blocks.reset_nodesets(WRNODEV, startup.TO_PLL)
    assert "v(xpll.xbias.n3)=0.3" in text
    assert "v(xpll.xvco.m1)=0.21" in text
    assert "v(xpll.ivco)=0.5" in text and "v(ready)=0" in text
    assert "xcp" not in text and "vctrl" not in text
    assert "v(xb." not in text and "v(xv." not in text


def test_reset_nodesets_of_a_garbled_file_fail():
    with pytest.raises(SimError):
        blocks.reset_nodesets(WRNODEV + ".ic v(xb.bad) = nope\n")
    with pytest.raises(SimError):
        blocks.reset_nodesets(".ic v(xb.n1) = 0.1\n")
