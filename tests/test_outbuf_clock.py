import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from olas_spice import SimError  # noqa: E402
from outbuf import (COLUMNS, deck_text, edges, judge, missed_edges, read_waves,  # noqa: E402
                    slot_counts, worst)

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
F = 4.0e9
T = 1 / F
STEP = 2e-12
END = 120e-9
RAMP = 30e-12      # 0 to vdd, linear: 18 ps from 20 to 80 %


def clock(t, duties, delay=None, skip=(), ramp=RAMP):
    """A rail-to-rail clock at F whose cycle k rises at k T + delay(k T)
    with the duty duties(k) in %; the cycles in skip have no pulse."""
    delay = delay or (lambda x: 0.25 * T)
    points = [(0.0, 0.0)]
    for k in range(int(END / T) + 1):
        if k in skip:
            continue
        r = k * T + delay(k * T)
        fall = r + duties(k) / 100 * T
        points += [(r - ramp / 2, 0.0), (r + ramp / 2, VDD),
                   (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    x, y = zip(*points)
    return np.interp(t, x, y)


def waves(duties=lambda k: 50.0, n_duties=None, skip=(), input_amp=0.35, input_end=END,
          ready_at=0.0, delay=None):
    """Waveforms as the bench's wrdata gives them: a tank input at F, both
    pins and driver outputs, ready, vc and the supply currents."""
    t = np.arange(0.0, END + STEP / 2, STEP)
    sine = input_amp * np.sin(2 * np.pi * F * t) * (t <= input_end)
    p = clock(t, duties, delay, skip)
    n = clock(t, n_duties or duties, lambda x: (delay or (lambda y: 0.25 * T))(x) + 0.5 * T, skip)
    return {"time": t, "inp": 1.2 + sine, "inn": 1.2 - sine, "clkp": p, "clkn": n,
            "pinp": p, "pinn": n, "rdy": VDD * (t >= ready_at), "vc": np.full(len(t), 1.1),
            "i_vdd": np.full(len(t), -5e-3), "i_bias": np.full(len(t), 50e-6)}


# TANK INPUT
def test_silent_input_fails():
    with pytest.raises(SimError, match="tank input"):
        judge(waves(input_amp=0.0), F, VDD)


def test_short_input_fails():
    with pytest.raises(SimError, match="tank input misses"):
        judge(waves(input_end=END - 10e-9), F, VDD)


def test_ready_after_the_window_fails():
    with pytest.raises(SimError, match="ready"):
        judge(waves(ready_at=100e-9), F, VDD)


# EDGES
def test_clean_clock():
    got = judge(waves(), F, VDD)
    assert got["missed"] == 0
    assert got["duty_dev_pct"] < 0.05
    assert got["rise_ps"] == pytest.approx(18.0, abs=0.5)
    assert got["fall_ps"] == pytest.approx(18.0, abs=0.5)
    assert got["mw"] == pytest.approx((5e-3 + 50e-6) * VDD * 1e3, rel=1e-3)
    assert got["in_swing_v"] == pytest.approx(0.7, rel=0.01)


def test_one_missed_edge_counts_one():
    window = range(int((END - 30e-9) / T), int((END - 10e-9) / T))
    assert judge(waves(skip={window[5]}), F, VDD)["missed"] == 1
    assert judge(waves(skip={window[5], window[40]}), F, VDD)["missed"] == 2


def test_dead_pins_miss_every_edge_at_zero_duty():
    got = judge(waves(skip=set(range(1000))), F, VDD)
    assert got["missed"] == math.ceil(40e-9 * F - 1e-9)
    assert got["duty_dev_pct"] == pytest.approx(50.0)


def test_wandering_delay_keeps_every_edge():
    wander = lambda x: 0.25 * T + 0.3 * T * math.sin(2 * math.pi * x / 25e-9)  # noqa: E731
    assert judge(waves(delay=wander), F, VDD)["missed"] == 0


def test_slots_known_answer():
    times = 10e-9 + (np.arange(50) + 0.3) * T
    assert list(slot_counts(times, F, 10e-9, 40)) == [1] * 40
    assert missed_edges(np.delete(times, 7), F, 10e-9, 40) == 1
    assert missed_edges([], F, 10e-9, 40) == 40


def test_runt_is_no_edge():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.interp(t, [0, 0.1e-9, 0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9],
                  [0, VDD, 0, 0.7 * VDD, 0.1 * VDD, VDD, 0])
    rises, falls = edges(t, v, 0.2 * VDD, 0.8 * VDD)
    assert len(rises) == 2 and len(falls) == 2
    assert rises[1, 0] == pytest.approx(0.4e-9 + 0.1e-9 * 0.4 / 0.9, abs=1e-13)


# DUTY
def test_known_duty_and_its_sign():
    got = judge(waves(duties=lambda k: 47.0), F, VDD)
    assert got["duty_lo_pct"] == pytest.approx(47.0, abs=0.02)
    assert got["duty_hi_pct"] == pytest.approx(47.0, abs=0.02)
    assert got["duty_dev_pct"] == pytest.approx(3.0, abs=0.02)


def test_hunting_duty_reads_its_worst_cycle():
    # 45 to 58 % with a 20 ns period, 80 cycles of 250 ps
    hunt = lambda k: 51.5 + 6.5 * math.cos(2 * math.pi * k * T / 20e-9)  # noqa: E731
    got = judge(waves(duties=hunt), F, VDD)
    assert 8.0 - 1e-6 <= got["duty_dev_pct"] < 8.1
    assert got["duty_lo_pct"] == pytest.approx(45.0, abs=0.05)
    assert got["duty_hi_pct"] == pytest.approx(58.0, abs=0.05)


def test_worst_pin_in_both_orders():
    a = judge(waves(duties=lambda k: 47.0, n_duties=lambda k: 54.0), F, VDD)
    b = judge(waves(duties=lambda k: 54.0, n_duties=lambda k: 47.0), F, VDD)
    assert a["duty_dev_pct"] == pytest.approx(4.0, abs=0.02)
    assert b["duty_dev_pct"] == pytest.approx(4.0, abs=0.02)


def test_worst_in_both_orders():
    assert worst([3.0, 4.5]) == 4.5
    assert worst([4.5, 3.0]) == 4.5
    with pytest.raises(SimError):
        worst([])
    with pytest.raises(SimError):
        worst([1.0, float("nan")])


# WAVEFORM FILES
def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        read_waves(str(tmp_path / "outbuf_400.txt"))


def test_garbled_wrdata_fails():
    with pytest.raises(SimError, match="garbled"):
        read_waves(os.path.join(CASES, "outbuf_wrdata_garbled.txt"))


def test_wrdata_short_of_a_column_fails():
    with pytest.raises(SimError, match="columns"):
        read_waves(os.path.join(CASES, "outbuf_wrdata_short.txt"))


def test_wrdata_reads_by_name():
    got = read_waves(os.path.join(CASES, "outbuf_wrdata_good.txt"))
    assert set(got) == {"time", *COLUMNS}
    assert got["pinn"][1] == pytest.approx(0.02)
    assert got["i_bias"][2] == pytest.approx(5.0e-5)


# DECK
VECTORS = {"inp": "v(inp)", "inn": "v(inn)", "clkp": "v(clkp)", "clkn": "v(clkn)",
           "pinp": "v(xpins.pinp)", "pinn": "v(xpins.pinn)", "rdy": "v(rdy)",
           "vc": "v(xdut.vc)", "i_vdd": "i(vdd)", "i_bias": "i(vmibuf)"}


def test_deck_writes_the_columns_the_judge_reads():
    lines = [ln.split() for ln in open(os.path.join(ROOT, "benches", "outbuf.sp"))
             if ln.startswith("wrdata")]
    assert [ln[1] for ln in lines] == ["outbuf_400.txt", "outbuf_384.txt"]
    for ln in lines:
        assert ln[2:] == [VECTORS[name] for name in COLUMNS]


def test_deck_takes_the_corner_and_the_pins_by_path():
    class Corner:
        def includes(self):
            return ".include HEADER\n.include CELLS\n"
    text = deck_text(Corner()).splitlines()
    assert text[0].startswith("*")
    assert text[1:3] == [".include HEADER", ".include CELLS"]
    pins = [ln for ln in text if "adc_pins.spice" in ln]
    assert pins == [f".include {os.path.join(ROOT, 'benches', 'adc_pins.spice')}"]
