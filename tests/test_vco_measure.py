import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco  # noqa: E402
from olas_spice import SimError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sine(f, amp, t_end=10e-9, step=5e-12, phase=0.3):
    t = np.arange(0.0, t_end, step)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def table(name):
    rows = [ln.split() for ln in open(os.path.join(CASES, name)) if not ln.startswith("#")]
    return np.array([[float(x) for x in r[1:]] for r in rows if r])


# FREQUENCY AND AMPLITUDE
def test_frequency_of_a_known_sine():
    t, v = sine(4.0e9, 0.8)
    assert vco.frequency(t, v, 2e-9, 10e-9) == pytest.approx(4.0e9, rel=2e-4)
    t, v = sine(3.84e9, 0.8)
    assert vco.frequency(t, v, 2e-9, 10e-9) == pytest.approx(3.84e9, rel=2e-4)


def test_frequency_counts_rising_edges_only():
    # a square-ish wave with a slow fall must not double the count
    t, v = sine(2.0e9, 1.0)
    assert vco.frequency(t, np.tanh(5 * v), 1e-9, 10e-9) == pytest.approx(2.0e9, rel=1e-3)


def test_amplitude_of_a_known_sine():
    t, v = sine(4.0e9, 0.8)
    assert vco.amplitude(t, v, 2e-9, 10e-9) == pytest.approx(0.8, rel=2e-3)
    t, v = sine(4.0e9, 0.35)
    assert vco.amplitude(t, v, 2e-9, 10e-9) == pytest.approx(0.35, rel=2e-3)


def test_amplitude_at_twenty_samples_a_cycle():
    # the settled runs take 20 steps a cycle: the parabolic peaks must not read 1 % low
    for phase in (0.0, 0.7, 1.9):
        t, v = sine(4.0e9, 0.9, step=12.5e-12, phase=phase)
        assert vco.amplitude(t, v, 2e-9, 10e-9) == pytest.approx(0.9, rel=1e-3)


def test_short_or_garbled_waveforms_fail():
    t, v = sine(4.0e9, 0.8, t_end=1e-9)
    with pytest.raises(SimError):
        vco.frequency(t, v, 0, 1e-9)
    t, v = sine(4.0e9, 0.8)
    v[100] = np.nan
    with pytest.raises(SimError):
        vco.frequency(t, v, 0, 10e-9)
    with pytest.raises(SimError):
        vco.amplitude(t[:2], v[:2], 0, 1e-9)
    with pytest.raises(SimError):
        vco.frequency(t, np.zeros_like(t), 0, 10e-9)


# CONDUCTION ANGLE
def test_conduction_of_a_half_wave():
    t, v = sine(4.0e9, 1.0)
    share = vco.conduction(t, np.maximum(v, 0.0), 2e-9, 10e-9)
    expected = 100 * (np.pi - 2 * np.arcsin(0.1)) / (2 * np.pi)   # 46.8 %
    assert share == pytest.approx(expected, abs=0.2)


def test_conduction_of_narrow_pulses():
    t, v = sine(4.0e9, 1.0)
    pulses = np.maximum(v - np.cos(np.pi / 4), 0.0)   # conducting 25 % of the cycle
    share = vco.conduction(t, pulses, 2e-9, 10e-9)
    assert 15.0 < share < 25.0
    assert share < vco.conduction(t, np.maximum(v, 0.0), 2e-9, 10e-9)


def test_conduction_needs_a_current():
    t, v = sine(4.0e9, 1.0)
    with pytest.raises(SimError):
        vco.conduction(t, -np.abs(v), 2e-9, 10e-9)
    with pytest.raises(SimError):
        vco.conduction(t[:5], v[:5], 0, 1e-9)


# START-UP
def test_settle_time_of_a_known_envelope():
    t = np.arange(0.0, 300e-9, 10e-12)
    env = 0.8 * (1 - np.exp(-(t - 2e-9).clip(0) / 30e-9))
    v = env * np.sin(2 * np.pi * 4e9 * t)
    settle, final = vco.settle_time(t, v, 2e-9, (270e-9, 300e-9))
    # 5 % band: t = 30 ns * ln(20) = 90 ns after the start
    assert settle == pytest.approx(90e-9, abs=3e-9)
    assert final == pytest.approx(0.8, rel=0.01)


def test_ringing_counts_until_it_ends():
    t = np.arange(0.0, 300e-9, 10e-12)
    env = 0.8 + 0.2 * np.exp(-t / 40e-9) * np.cos(2 * np.pi * 15e6 * t)
    env[t > 150e-9] = 0.8
    v = env * np.sin(2 * np.pi * 4e9 * t)
    settle, _ = vco.settle_time(t, v, 0.0, (270e-9, 300e-9))
    ring = np.abs(env - 0.8)
    last = t[np.where(ring > 0.04)[0][-1]]          # 43.3 ns: the last peak out of band
    assert settle == pytest.approx(last, abs=1.5e-9)


def test_no_oscillation_fails():
    t = np.arange(0.0, 300e-9, 10e-12)
    with pytest.raises(SimError):
        vco.settle_time(t, 0.01 * np.sin(2 * np.pi * 4e9 * t), 0, (270e-9, 300e-9))


# FREQUENCY WHEN THE LOGIC COUNTS
def test_settling_error_of_a_known_chirp():
    # 4.000 GHz until 20 ns, 4.010 GHz after: read at 24 ns against 4.000
    t = np.arange(0.0, 40e-9, 5e-12)
    f = np.where(t < 20e-9, 4.000e9, 4.010e9)
    v = np.sin(2 * np.pi * np.cumsum(f) * 5e-12)
    assert vco.settling_error(t, v, 24e-9, 4000.0) == pytest.approx(10.0, abs=0.3)
    assert vco.settling_error(t, v, 24e-9, 4020.0) == pytest.approx(-10.0, abs=0.3)
    assert vco.settling_error(t, v, 2e-9, 4000.0) == pytest.approx(0.0, abs=0.3)


def test_settling_error_needs_its_inputs():
    t, v = sine(4.0e9, 0.8)
    with pytest.raises(SimError):
        vco.settling_error(t, v, 2e-9, float("nan"))
    with pytest.raises(SimError):
        vco.settling_error(t, v, 9e-9, 4000.0)          # window past the waveform's end
    v[300] = np.nan
    with pytest.raises(SimError):
        vco.settling_error(t, v, 1e-9, 4000.0)


# COVER AND OVERLAP
def test_cover_and_overlap_of_a_known_table():
    f = table("vco_codes_known.txt")
    cover, overlap = vco.cover_overlap(f)
    # cover: min(3840 - 3800, 4220 - 4000) = 40; overlap: codes 2 and 3
    # overlap 3920 - 3980 = -60 over a step of 180
    assert cover == pytest.approx(40.0)
    assert overlap == pytest.approx(100 * -60 / 180)


def test_worst_overlap_in_either_order():
    good = np.array([[4100, 4160, 4220], [4040, 4100, 4160], [3980, 4040, 4100], [3920, 3980, 4040]], float)
    _, o_good = vco.cover_overlap(good)
    assert o_good == pytest.approx(100 * 60 / 60)
    bad_first = good.copy()
    bad_first[1] -= 40          # codes 0 and 1 barely meet, 1 and 2 overlap a lot
    bad_last = good.copy()
    bad_last[3] -= 40           # the same at the other end of the bank
    assert vco.cover_overlap(bad_first)[1] == pytest.approx(20.0)
    assert vco.cover_overlap(bad_last)[1] == pytest.approx(20.0)


def test_cover_picks_the_smaller_margin_either_side():
    low_short = np.array([[4100, 4200, 4300], [3900, 4000, 4100]], float)
    assert vco.cover_overlap(low_short)[0] == pytest.approx(-60.0)
    high_short = np.array([[3950, 3980, 4010], [3700, 3800, 3900]], float)
    assert vco.cover_overlap(high_short)[0] == pytest.approx(10.0)


def test_garbled_tables_fail():
    with pytest.raises(SimError):
        vco.cover_overlap(np.array([[4000.0, 3990.0, 4010.0], [3900, 3950, 4000]]))
    with pytest.raises(SimError):
        vco.cover_overlap(np.array([[3900.0, 3950, 4000], [4100, 4150, 4200]]))
    with pytest.raises(SimError):
        vco.cover_overlap(np.array([[4000.0, np.nan, 4100]]))


# LOCK POINT, KVCO, REACH, DRIFT
def test_lock_code_is_the_nearest_at_vmid():
    fmid = np.array([4160.0, 4100.0, 4040.0, 3980.0])
    assert vco.lock_code(fmid, 4000.0) == 3
    assert vco.lock_code(fmid, 4090.0) == 1
    with pytest.raises(SimError):
        vco.lock_code(np.array([4000.0]), 4000.0)


def test_run_lock_code_near_a_tie_either_way():
    fmid = np.array([4160.0, 4100.0, 4000.8, 3999.5])
    assert vco.run_lock_code(fmid, 4000.0, 2) == 2
    assert vco.run_lock_code(fmid, 4000.0, 3) == 3
    assert vco.run_lock_code(fmid[::-1], 4000.0, 0) == 0
    assert vco.run_lock_code(fmid[::-1], 4000.0, 1) == 1


def test_run_lock_code_wrong_pick_or_garbled_fails():
    fmid = np.array([4160.0, 4100.0, 4040.0, 3980.0])
    with pytest.raises(SimError):
        vco.run_lock_code(fmid, 4000.0, 2)
    with pytest.raises(SimError):
        vco.run_lock_code(fmid, 4000.0, 7)
    with pytest.raises(SimError):
        vco.run_lock_code(np.array([4000.0, np.nan]), 4000.0, 0)


def test_lock_point_slope_of_a_known_curve():
    vc = np.array([0.4, 0.7, 0.9, 1.1, 1.4])
    f = 3900 + 300 * (vc - 0.9) - 100 * (vc - 0.9) ** 2
    v, k = vco.lock_point(vc, f, 3960.0)
    assert 3900 + 300 * (v - 0.9) - 100 * (v - 0.9) ** 2 == pytest.approx(3960.0, abs=1.0)
    assert k == pytest.approx(300 - 200 * (v - 0.9), rel=0.02)
    v2, k2 = vco.lock_point(vc[::-1], f[::-1], 3960.0)
    assert (v2, k2) == pytest.approx((v, k))


def test_lock_point_outside_the_window_fails():
    vc = np.array([0.4, 0.9, 1.4])
    with pytest.raises(SimError):
        vco.lock_point(vc, np.array([3800.0, 3900, 4000]), 4100.0)
    with pytest.raises(SimError):
        vco.lock_point(vc, np.array([3900.0, 3800, 4000]), 3850.0)


def test_reach_signs():
    down, up = vco.reach(3880.0, 4000.0, 4150.0)
    assert (down, up) == (120.0, 150.0)
    down, up = vco.reach(3950.0, 4000.0, 4010.0)
    assert (down, up) == (50.0, 10.0)
    with pytest.raises(SimError):
        vco.reach(np.nan, 4000.0, 4100.0)


def test_drift_in_either_order():
    assert vco.drift([4000.0, 4030.0, 3990.0]) == pytest.approx(40.0)
    assert vco.drift([3990.0, 4030.0, 4000.0]) == pytest.approx(40.0)
    with pytest.raises(SimError):
        vco.drift([4000.0])


# LOG
def test_log_parses_and_rejects_garbage():
    text = open(os.path.join(CASES, "vco_log_known.txt")).read()
    with pytest.raises(SimError):
        vco.parse_log(text)          # the stress line has 2 values, not one a pair
    good = text.replace("stress start 1.2 1.1", "stress start " + " ".join(["1.0"] * len(vco.PAIRS)))
    segs, stress, state, locks = vco.parse_log(good)
    assert locks == [6, 8]
    assert segs["c00v0.0"]["fx"] == pytest.approx(4.1e9)
    assert state[1] == pytest.approx(1.43)
    with pytest.raises(SimError):
        vco.parse_log(good.replace("0.0036", "nan"))
    with pytest.raises(SimError):
        vco.parse_log(good.replace("lockcodes 6 8", ""))


# DECK
class FakeCorner:
    name, vdd, dir = "tt", 1.8, "."

    def __init__(self, temp):
        self.temp = temp

    def includes(self):
        return ".include header.spice\n.include cells.spice\n"


def test_drift_at_the_corner_temperature_reads_the_lock_run():
    _, _, _, text, _, drift_runs = vco.deck(FakeCorner(27.0))
    assert ("lock", 27.0) in drift_runs
    assert "* run t127" not in text
    assert "* run t060" in text and "* run t225" in text
    assert vco.LOCK_WINDOWS * vco.WINDOW >= vco.T_DRIFT     # the lock run must reach the drift window
    assert sorted(temp for _, temp in drift_runs) == sorted(vco.DRIFT_TEMPS)


def test_drift_off_the_three_temperatures_runs_all_three():
    _, _, _, text, _, drift_runs = vco.deck(FakeCorner(60.0))
    assert [tag for tag, _ in drift_runs] == ["t060", "t127", "t225"]
    assert all(f"* run {tag}" in text for tag, _ in drift_runs)


# NODESETS AND CARRIED STATE
WRNODEV = """* Intermediate Transient Solution
* Circuit: * vco bench at tt 27 c
* Recorded at simulation time: 1e-12
""" + "".join(f".ic v(xv.n{k}) = {0.5 + k * 1e-3:g}\n" for k in range(vco.NODESET_MIN)) + """.ic v(xv.vt) = 0.72566
.ic v(outp) = 1.18624
"""


def test_nodesets_from_the_operating_point_file():
    lines = vco.nodesets(WRNODEV, skip={"xv.vt"})
    values = dict(x.split("=") for ln in lines.splitlines() for x in ln.split()[1:])
    assert all(ln.startswith(".nodeset ") for ln in lines.splitlines())
    assert len(values) == vco.NODESET_MIN + 1
    assert float(values["v(outp)"]) == pytest.approx(1.18624)
    assert float(values["v(xv.n7)"]) == pytest.approx(0.507)
    assert "v(xv.vt)" not in values      # a state node keeps its .ic alone


def test_nodesets_reject_a_garbled_or_short_file():
    with pytest.raises(SimError):
        vco.nodesets(WRNODEV.replace("= 1.18624", "= 1.1.8624"))
    with pytest.raises(SimError):
        vco.nodesets(WRNODEV.replace(".ic v(outp)", ".ic i(outp)"))
    with pytest.raises(SimError):
        vco.nodesets("\n".join(WRNODEV.splitlines()[:40]))
    with pytest.raises(SimError):
        vco.nodesets("")


def test_carried_state_keeps_the_printed_values():
    names = [f"{n}{src}" for n, _ in vco.STATE for src in vco.CARRIED]
    log = "".join(f"var {name} {0.25 + k / 64:.6g}\n" for k, name in enumerate(names))
    lines = vco.carried("noise = 1\n" + log)
    assert f" set {names[3]} = {0.25 + 3 / 64:.6g}\n" in lines
    assert len(lines.splitlines()) == len(names)
    with pytest.raises(SimError):
        vco.carried(log.replace(f"var {names[0]} ", "var other "))
    with pytest.raises(SimError):
        vco.carried("".join(log.splitlines(True)[1:]))
    with pytest.raises(SimError):
        vco.carried(log.replace(f"{0.25:.6g}\n", "nan\n", 1))


def test_start_deck_prints_what_the_later_deck_reads():
    start, head, table, rest, _, _ = vco.deck(FakeCorner(27.0))
    assert "wrnodev nodeset.txt" in start and "wrnodev" not in table + rest
    for n, _ in vco.STATE:
        for src in vco.CARRIED:
            assert f'echo "var {n}{src} ${n}{src}"' in start
    assert f"${'vt'}s{vco.CODE_START}" in table
    assert f"$trs{vco.CODE_START}" in rest and f"$gbs{vco.CODE_TRIAL}" in rest
    assert ".control" not in head and "* run c00v0" not in start
    assert "* run c15v2" in table and "* run kc381" in table and "* run lock" not in table
    assert 'echo "var c4 $c4"' in table and "$c4" in rest and "$fm" not in rest
    assert "ac lin" in rest                 # the tail impedance keeps its op without nodesets
    for text in (start, table, rest):
        assert text.rstrip().endswith(".endc\n.end")


def test_carried_lock_code():
    assert vco.carried("var c4 6\n", ["c4"]) == " set c4 = 6\n"
    with pytest.raises(SimError):
        vco.carried("lockcodes 6 8\n", ["c4"])


# SETTLED READINGS
def swelling(t_end, final, rise, tau=32e-9, f=4.0e9, step=12.5e-12):
    """A 4 GHz sine whose amplitude rises as final - rise * exp(-t / tau)."""
    t = np.arange(0.0, t_end, step)
    return t, (final - rise * np.exp(-t / tau)) * np.sin(2 * np.pi * f * t + 0.3)


def test_window_readings_of_a_known_sine():
    t, v = sine(4.0e9, 0.8, t_end=31e-9, step=12.5e-12)
    i = 4.6e-3 * (1 + 0.9 * np.sin(2 * np.pi * 8e9 * t))
    device = 1e-3 * np.exp(2 * np.cos(2 * np.pi * 4.0e9 * t + 0.3))   # over 10 % of its peak 54.83 % of the time
    rows = vco.window_readings(t, v, 0.0, 3, currents={"core": i}, device=device)
    assert rows["amplitude"] == pytest.approx([0.8] * 3, rel=1e-3)
    assert rows["core"] == pytest.approx([4.6e-3] * 3, rel=1e-3)
    share = 100 * np.arccos(1 - np.log(10) / 2) / np.pi
    assert rows["conduction"] == pytest.approx([share] * 3, abs=0.02)


def test_windows_open_and_close_on_rising_crossings():
    t, v = sine(4.0e9, 0.8, t_end=31e-9, step=12.5e-12)
    bounds = vco.window_bounds(t, v, 2e-9, 2)
    x = vco.rising_crossings(t, v, 0, 31e-9)
    assert bounds == pytest.approx([x[x >= 2e-9][0], x[x >= 12e-9][0], x[x >= 22e-9][0]])
    with pytest.raises(SimError):
        vco.window_bounds(t, v, 2e-9, 3)          # the run ends before the third window closes
    with pytest.raises(SimError):
        vco.window_bounds(t, v, 2e-9, 1)


def test_settled_windows_give_the_last():
    out = vco.settled("lock", {"amplitude": [0.80, 0.8500, 0.8530], "core": [4.9e-3, 4.7e-3, 4.69e-3]})
    assert out == {"amplitude": pytest.approx(0.853), "core": pytest.approx(4.69e-3)}
    # a change of 0.6 % in either direction is not settled, and names the reading
    for values in ([0.8500, 0.8551], [0.8551, 0.8500]):
        with pytest.raises(SimError, match="amplitude"):
            vco.settled("edge15", {"amplitude": values, "core": [4.7e-3, 4.7e-3]})


def test_still_rising_band_end_swing_fails():
    # the design review, R-29: the swing at ss 125 C rose 0.649 -> 0.687 V
    # between windows with a time constant near 32 ns
    t, v = swelling(20.5e-9, 0.7906, 0.1648)
    rows = vco.window_readings(t, v, 0.0, 2)
    assert rows["amplitude"] == pytest.approx([0.649, 0.687], abs=2e-3)
    with pytest.raises(SimError, match="edge15 not settled.*amplitude 0.6"):
        vco.settled("edge15", rows)


def test_the_same_rise_settles_when_run_on():
    # 0.74 % between the 7th and 8th windows, 0.40 % between the 9th and 10th
    t, v = swelling(80.5e-9, 0.7906, 0.1648)
    with pytest.raises(SimError):
        vco.settled("edge15", vco.window_readings(t, v, 0.0, 8))
    t, v = swelling(100.5e-9, 0.7906, 0.1648)
    out = vco.settled("edge15", vco.window_readings(t, v, 0.0, 10))
    assert out["amplitude"] == pytest.approx(0.7906 - 0.1416 * np.exp(-2.8125), abs=2e-3)


def test_garbled_windows_fail():
    for rows in ({}, {"amplitude": [0.8]}, {"amplitude": [0.8, np.nan]}, {"core": [1e-3, 0.0]},
                 {"amplitude": [[0.8, 0.8], [0.8, 0.8]]}, {"amplitude": "0.8 0.8"}):
        with pytest.raises(SimError):
            vco.settled("lock", rows)
    t, v = sine(4.0e9, 0.8, t_end=21e-9, step=12.5e-12)
    with pytest.raises(SimError):
        vco.window_readings(t, v, 0.0, 2, currents={"core": np.full(len(t) - 5, 1e-3)})
    i = np.full(len(t), 1e-3)
    i[300] = np.inf
    with pytest.raises(SimError):
        vco.window_readings(t, v, 0.0, 2, currents={"core": i})


def test_mean_between_a_known_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert vco.mean_between(t, 2 * t / 10e-9, 2.05e-9, 8.05e-9) == pytest.approx(1.01)
    with pytest.raises(SimError):
        vco.mean_between(t, t, 5e-9, 11e-9)


def test_settle_lines_and_their_pauses():
    log = "settle lock 6 0\nsettle classb 3 6.05e-08\nwindow edge0 3 0.1\nsettle edge0 20 0\n"
    runs, pauses = vco.parse_settle(log)
    assert runs == {"lock": (6, 0.0), "classb": (3, 6.05e-8), "edge0": (20, 0.0)}
    assert pauses == (6 - vco.LOCK_WINDOWS + 1) + (3 - vco.CLASS_B_WINDOWS + 1) + (20 - vco.WINDOWS_MIN + 1)
    for bad in ("settle lock 6\n", "settle lock six 0\n", "settle lock 1 0\n", "settle lock 21 0\n",
                "settle lock 4.5 0\n", "settle lock 4 nan\n"):
        with pytest.raises(SimError):
            vco.parse_settle(bad)


def test_class_b_goes_on_from_the_class_c_run():
    _, head, _, rest, _, _ = vco.deck(FakeCorner(27.0))
    lock = rest[rest.index("* run lock"):rest.index("* run edge0")]
    assert "Rvt xv.vt vtf 1e12" in head and "Vcs vcs 0 dc 0" in head
    assert lock.index('"settle lock') < lock.index("alter rvt = 1") < lock.index('"settle classb')
    assert "alter vvt dc = $&vtn" in lock and "alter vcs dc = -1.8000" in lock
    assert lock.count("alter vvt") == 2                 # the hold, then the servo's steps
    assert "reset" not in lock[lock.index("alter rvt"):]
    assert rest.count("stop when time") == 3 * 2 + 2    # two a settled run, classb's two
    assert "delete" not in rest                         # it would drop the .save list
    assert "Vc vint_c vcs " in head and vco.NO_NODESET == ("vcs",)
