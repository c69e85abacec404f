import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pnoise  # noqa: E402
from olas_spice import SimError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BOLTZ = 1.380649e-23


def gamma_known(x):
    """An ISF with a DC part and a second harmonic, so a lost sign, a
    mirrored phase or a factor of 2 all show."""
    return np.cos(x) + 0.3 * np.sin(2 * x) + 0.1


# SYNTHETIC KICK RECORDS

def kicked_record(period, kicks, steps, drift=0.0, tau=0.3e-9, am_pm=0.05):
    """Zero crossings of an oscillator (both directions) with and without
    the phase steps `steps` (rad) at `kicks`. Each step arrives partly at
    once and partly through a decaying tail (amplitude recovery). The
    kicked record's frequency may drift (s of period per s)."""
    n = np.arange(int((kicks[-1] + 3e-9) / (period / 2)))
    ref = n * period / 2
    lag = np.zeros_like(ref)
    for tk, dphi in zip(kicks, steps):
        after = ref > tk
        shape = 1 - am_pm * np.exp(-(ref[after] - tk) / tau)
        lag[after] -= dphi / (2 * math.pi) * period * shape
    kicked = ref + lag + 0.5 * drift * ref ** 2 / period
    return kicked, ref


def schedule(period, count, span, gap=2.5e-9, start=5e-9):
    times = start + gap * np.arange(count) + span * period * np.arange(count) / count
    phases = 2 * math.pi * ((times / period) % 1.0)
    return times, phases


def test_isf_from_kicks_with_reference():
    period, dq, q_max = 250e-12, 5e-15, 0.5e-12
    times, phases = schedule(period, 24, 1.0)
    steps = gamma_known(phases) * dq / q_max
    kicked, ref = kicked_record(period, times, steps)
    got = pnoise.phase_steps(kicked, times, 1.5e-9, period, ref) * q_max / dq
    assert np.allclose(got, gamma_known(phases), atol=0.01)


def test_isf_from_kicks_without_reference_drifting():
    period, dq, q_max = 250e-12, 5e-15, 0.5e-12
    times, phases = schedule(period, 12, 0.5, gap=2e-9)
    steps = gamma_known(phases) * dq / q_max
    kicked, _ = kicked_record(period, times, steps, drift=1e-6)
    got = pnoise.phase_steps(kicked, times, 1.2e-9, period) * q_max / dq
    assert np.allclose(got, gamma_known(phases), atol=0.02)


def test_isf_sign_follows_the_shift():
    period = 250e-12
    times, _ = schedule(period, 4, 0.5)
    steps = np.array([0.01, -0.02, 0.005, 0.0])
    kicked, ref = kicked_record(period, times, steps, am_pm=0.0)
    got = pnoise.phase_steps(kicked, times, 1.5e-9, period, ref)
    assert np.allclose(got, steps, atol=1e-5)


def test_kick_phase_from_rising_crossings():
    period = 250e-12
    t = np.arange(0, 5e-9, period / 200)
    v = np.sin(2 * math.pi * t / period)
    rising = pnoise.zero_crossings(t, v, +1)
    got = pnoise.phase_at(rising, [1e-9 + 0.25 * period, 2e-9 + 0.75 * period])
    assert np.allclose(got, [math.pi / 2, 3 * math.pi / 2], atol=1e-3)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * math.pi * 4e9 * t + 0.3)
    up = pnoise.zero_crossings(t, v, +1)
    down = pnoise.zero_crossings(t, v, -1)
    assert np.allclose(np.diff(up), 250e-12, rtol=1e-4)
    assert np.all(np.abs(((down - up[0]) / 125e-12) % 2 - 1) < 1e-3)


def test_periodic_interp_half_period_symmetry():
    p = np.linspace(0, math.pi, 12, endpoint=False)
    x = np.linspace(0, 2 * math.pi, 50)
    got = pnoise.periodic_interp(p, np.cos(p), x, half=True)
    assert np.allclose(got, np.cos(x), atol=0.04)


# CYCLOSTATIONARY INTEGRAL

def test_cyclo_integral_closed_form():
    x = np.linspace(0, 2 * math.pi, 400, endpoint=False)
    s0, q = 1e-23, 0.5e-12
    gamma = np.cos(x)
    s_i = s0 * (1 + np.cos(2 * x))
    got = pnoise.cyclo_l(gamma ** 2 * s_i, q)
    want = 0.75 * s0 / (2 * q ** 2 * (2 * math.pi * 1e6) ** 2)
    assert got == pytest.approx(want, rel=1e-6)


def test_cyclo_integral_is_leeson_for_a_tank():
    temp, r, c, amp, f0 = 300.0, 400.0, 1e-12, 0.6, 4e9
    x = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    s_i = np.full_like(x, 4 * BOLTZ * temp / r)
    got = pnoise.cyclo_l(np.cos(x) ** 2 * s_i, c * amp)
    q_tank = 2 * math.pi * f0 * r * c
    power = amp ** 2 / (2 * r)
    leeson = 2 * BOLTZ * temp / power * (f0 / (2 * q_tank * 1e6)) ** 2
    assert got == pytest.approx(leeson, rel=1e-6)


# FM TERM AND 1/f^3 CORNER

def test_fm_term():
    assert pnoise.dbc(pnoise.fm_l(100e6, 10e-9)) == pytest.approx(-123.0103, abs=1e-3)
    assert pnoise.dbc(pnoise.fm_l(200e6, 10e-9)) == pytest.approx(-116.9897, abs=1e-3)


def test_fm_partials_undo_the_coupling():
    names = list(pnoise.FM_NODES)
    nodes = pnoise.fm_nodes()
    kind = {n: pnoise.FM_NODES[n][1] for n in names}
    rng = np.random.default_rng(3)
    want = {n: -5e9 if kind[n] == "i" else rng.normal() * 50e6 for n in names}
    steps = {n: -50e-6 if kind[n] == "i" else -1e-7 for n in names}
    coupling = np.eye(len(nodes)) + 0.3 * rng.random((len(nodes), len(nodes)))
    rows = [[4e9, 0.5] + [1.0] * len(nodes)]
    shifts = {}
    for run in names:
        drive = nodes.index(pnoise.FM_NODES[run][0][0])
        moved = 5e-3 * coupling[:, drive]
        shifts[run] = dict(zip(nodes, moved))
        if kind[run] == "v":
            df = sum(want[n] * sum(moved[nodes.index(nd)] for nd in pnoise.FM_NODES[n][0])
                     for n in names if kind[n] == "v")
        elif kind[run] == "a":
            df = want[run] * sum(moved[nodes.index(nd)] for nd in pnoise.FM_NODES[run][0])
        else:
            df = want[run] * steps[run]
        rows.append([4e9 + df, 0.5] + list(1.0 + moved))
    got = pnoise.fm_partials(rows, steps, shifts)
    for n in names:
        assert got[n] == pytest.approx(want[n], rel=1e-6)


def test_fm_run_that_did_not_move_raises():
    names = list(pnoise.FM_NODES)
    nodes = pnoise.fm_nodes()
    steps = {n: -1e-7 for n in names}
    shifts = {n: {nd: 5e-3 for nd in nodes} for n in names}
    rows = [[4e9, 0.5] + [1.0] * len(nodes)] * (len(names) + 1)
    with pytest.raises(SimError):
        pnoise.fm_partials(rows, steps, shifts)


def test_flicker_dc_and_corner():
    x = np.linspace(0, 2 * math.pi, 100, endpoint=False)
    q = 0.5e-12
    amp = 1e-11 * (np.cos(x) + 0.2)
    got = pnoise.flicker_l(amp, q)
    want = (0.2e-11) ** 2 / (2 * q ** 2 * (2 * math.pi * 1e6) ** 2)
    assert got == pytest.approx(want, rel=1e-9)
    assert pnoise.flicker_corner(1e-11, 1e-12) == pytest.approx(100e3)
    assert pnoise.flicker_corner(1e-12, 1e-11) == pytest.approx(10e6)


def test_spectrum_slopes_and_anchor():
    est = {"pn_1mhz_dbc": -110.0, "flicker_corner_hz": 100e3}
    l = pnoise.spectrum(est, [1e3, 1e4, 1e6, 1e7, 1e8])
    assert l[2] == pytest.approx(-110.0, abs=1e-9)
    assert l[3] - l[4] == pytest.approx(20.0, abs=0.05)
    assert l[0] - l[1] == pytest.approx(30.0, abs=0.5)


# GARBLED AND MISSING INPUT

def test_flat_waveform_has_no_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(SimError):
        pnoise.zero_crossings(t, np.full_like(t, 0.3))
    with pytest.raises(SimError):
        pnoise.zero_crossings(t, np.full_like(t, np.nan))


def test_noise_file_read():
    devices, whole = pnoise.read_noise(os.path.join(CASES, "pn_noise_good.txt"))
    assert whole == pytest.approx(5e-12)
    assert devices["xv.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"] == pytest.approx((3e-12, 1e-12))
    assert devices["xv.xcoil.r1a"] == pytest.approx((4e-12, 0.0))
    assert pnoise.group_of("xv.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt") == "core_m12"
    assert pnoise.group_of("xv.xcoil.r1a") == "coil"


@pytest.mark.parametrize("name", ["pn_noise_no_total.txt", "pn_noise_missing_device.txt",
                                  "pn_noise_garbled.txt", "pn_noise_absent.txt"])
def test_bad_noise_files_raise(name):
    with pytest.raises(SimError):
        pnoise.read_noise(os.path.join(CASES, name))


def test_wrdata_missing_column_raises():
    with pytest.raises(SimError):
        pnoise.read_columns(os.path.join(CASES, "pn_wrdata_missing_column.txt"), 2)


def test_reference_with_other_crossings_raises():
    period = 250e-12
    times, phases = schedule(period, 4, 0.5)
    kicked, ref = kicked_record(period, times, 0.01 * np.ones(4))
    with pytest.raises(SimError):
        pnoise.phase_steps(kicked, times, 1.5e-9, period, ref[:-3])


def test_kicks_without_quiet_time_raise():
    period = 250e-12
    times = np.array([5e-9, 5.2e-9, 7e-9])
    kicked, ref = kicked_record(period, times, 0.01 * np.ones(3))
    with pytest.raises(SimError):
        pnoise.phase_steps(kicked, times, 1.5e-9, period, ref)


def test_no_phase_noise_in_dbc():
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(SimError):
            pnoise.dbc(bad)


def test_fm_sources_known_and_unresolved():
    each = {"tail": (0.0, 0.0), "rail": (1e3, 0.0), "gtap": (0.0, 2e3)}
    got, unresolved = pnoise.fm_sources(each, {"tail": 0.0, "rail": 2e6, "gtap": -1e6})
    assert unresolved == ["tail"]
    assert got["fm_rail"] == pytest.approx(10 * math.log10(1e6 / 2e12), abs=1e-9)
    assert got["fm_gtap"] == pytest.approx(10 * math.log10(4e6 / 2e12), abs=1e-9)


def test_fm_sources_without_noise_or_garbled_fail():
    with pytest.raises(SimError):
        pnoise.fm_sources({"rail": (0.0, 0.0)}, {"rail": 2e6})
    with pytest.raises(SimError):
        pnoise.fm_sources({"rail": (float("nan"), 1.0)}, {"rail": 2e6})
    with pytest.raises(SimError):
        pnoise.fm_sources({"rail": (-1.0, 1.0)}, {"rail": 2e6})
