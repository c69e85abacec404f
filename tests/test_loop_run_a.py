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

# the tt parameters of the design review, R-25 (loop bench's fit at tt)
TT = dict(r=9.61e3, c1=54.5e-12, c2=1.81e-12, kvco=245e6, n=32, fref=loop.FREF, t_div=0.46e-9)
ICP = 140.4e-6
T_ON = 0.4e-9


def model_run(icp_up, icp_dn, error=30e-12, cycles=1500):
    """The model's lock run from CLOSE at the tt parameters, its first pair
    `error` beyond the model's static offset. Returns (offsets, the static
    offset)."""
    static = olas_model.static_offset(icp_up, icp_dn, T_ON)
    theta0 = (T + error + static - TT["t_div"]) / T
    _, off, _ = olas_model.phase_transient(icp_up, icp_dn, TT["r"], TT["c1"], TT["c2"], TT["kvco"],
                                           TT["n"], TT["fref"], TT["t_div"], T_ON, 0.0, theta0,
                                           cycles=cycles)
    return off, static


# THE JUDGE ON THE MODEL'S OWN RESPONSE

@pytest.mark.parametrize("icp_dn", [ICP, 0.97 * ICP, 1.03 * ICP])
def test_the_judge_reads_the_models_true_distance_at_70_cycles(icp_dn):
    off, static = model_run(ICP, icp_dn)
    assert off[0] == pytest.approx(static + 30e-12, abs=0.05e-12)
    assert off[-1] == pytest.approx(static, abs=0.01e-12)
    true = np.abs(off[50:70] - off[-1]).max()
    run = dict(ref=np.arange(70) * T, offsets=off[:70])
    params = dict(TT, icp=0.5 * (ICP + icp_dn))
    got = loop.closed_loop_figures(run, loop.tail_cycles(params), "a", offset0=static)
    assert got["lock_err_run_a_vs_run0_ps"] == pytest.approx(true * 1e12, abs=1.0)
    assert true > 3e-12


def test_the_runs_own_estimate_misses_the_hump():
    # at 70 cycles the window-to-window change is near zero, so the
    # extrapolation reads 0.66 ps where the run is 3.81 ps from its end
    off, static = model_run(ICP, ICP)
    tail = loop.tail_cycles(dict(TT, icp=ICP))
    final, _ = loop.final_stretch(off[:70], tail)
    own = loop.lock_error(off[:70], final)
    true = loop.lock_error(off[:70], off[-1])
    assert own == pytest.approx(0.66e-12, abs=0.05e-12)
    assert true == pytest.approx(3.81e-12, abs=0.05e-12)
    assert loop.lock_error(off[:70], static) == pytest.approx(true, abs=0.01e-12)


# RUN A'S RUN 0: THE SEARCH ON A KNOWN CHARGE

SEARCH_DECK = """* run 0's search on the behavioural PFD and pump, a known leak at the c1 pin
.include {behavioural}
.param vdd = 1.8
Vdd vdd 0 1.8
Ven en 0 1.8
Vhold hold 0 0
Vmid vmid 0 0.9
Vi3 icp3 0 0
Vi2 icp2 0 1.8
Vi1 icp1 0 1.8
Vi0 icp0 0 0
{stimulus}Rref refs ref 100
Cref ref 0 10f
Vdfb dfb 0 0
Xvd vctrl en fb dfb vdd 0 olas_vcodiv_bhv f0=4e9 fnom=4e9 vfit=0.9 k1=0 k2=0 tdiv=0.5n
+ cvctrl=1p n=32 edge=0.08
Xpfd ref fb up upb dn dnb en_pfd vdd 0 olas_pfd_bhv
Ven_pfd en_pfd 0 pwl(0 0 14n 0 14.1n 1.8)
Xcp up upb dn dnb cpo cpc vmid hold icp3 icp2 icp1 icp0 en iref vdd 0 olas_cp_bhv
Vcps cpo vctrl 0
Vcpc cpc c1 0
Ileak 0 cpc {leak}
Vv vctrl 0 0.9
Vc1 c1 0 0.9
.option method=trap
{search}.end
"""


def search(tmp_path, leak, charges=(("qo", "vcps"), ("qc", "vcpc"))):
    stimulus = loop.stimulus("refs", "refs", loop.FREF, "-6e-9", 1.8, edge=loop.EDGE_RUN_A)
    block = loop.zero_charge_search(1.8, loop.CYCLES_0 * T + 4e-9, 2e-9 + (loop.CYCLES_0 - 1) * T,
                                    10e-12, "vdfb", charges)
    deck = SEARCH_DECK.format(behavioural=os.path.join(ROOT, "benches", "behavioural.spice"),
                              stimulus=stimulus, leak=leak, search=block)
    _, log = loop.run_deck(str(tmp_path), "search", deck, "test")
    trials = loop.parse_trials(log)
    assert len(trials) == loop.REFINE + 3
    return loop.zero_charge_offset(trials), loop.parse_charges(log, len(charges))


def test_the_search_finds_the_offset_that_balances_a_leak_at_c1(tmp_path):
    # 140 uA of pump against 70 nA into c1: zero net charge at -4 ps
    offset, charges = search(tmp_path / "a", 70e-9)
    assert offset == pytest.approx(-70e-9 * T / 140e-6, abs=0.2e-12)
    assert charges[-1][2] == pytest.approx(70e-9 * T, rel=0.01)
    doubled, _ = search(tmp_path / "b", 140e-9)
    assert doubled == pytest.approx(-8e-12, abs=0.2e-12)
    # the out pin alone does not see the leak
    alone, _ = search(tmp_path / "c", 70e-9, charges=(("qo", "vcps"),))
    assert alone == pytest.approx(0.0, abs=0.2e-12)


def test_a_garbled_charge_line_raises():
    assert loop.parse_charges("x\ncharges 1.5 2e-16 -3e-17\n", 2) == [(1.5, 2e-16, -3e-17)]
    for bad in ("charges 1.5 2e-16\n", "charges 1.5 2e-16 nan-ish\n", "charges 1.5 2e-16 -3e-17 4\n"):
        with pytest.raises(SimError, match="charge line"):
            loop.parse_charges(bad, 2)


def log_of(trials, path=0.3e-9):
    lines = [f"ref_path_s = {path:.4e}"]
    for dm, off, q1, q2 in trials:
        lines += [f"trial {dm} {off:.6e} {q1:.6e} {q2:.6e}", f"charges {dm} {q2 - 1e-17:.6e} 1e-17"]
    return "\n".join(lines) + "\n"


class Corner:
    vdd, name = 1.8, "ss"

    def __init__(self, path):
        self.dir = str(path)

    def includes(self):
        return ""


FIT = dict(v_lock=0.7, k1=396e6, k2=-7e7, c_vctrl=1.12e-12, t_div=0.62e-9)


@pytest.mark.parametrize("order", [True, False])
def test_run0_a_reads_its_trials_in_either_order(monkeypatch, tmp_path, order):
    offs = np.array([-1800, -200, 200, 9, 9.3]) * 1e-12
    rows = [(0.0, o, 0.0, 0.14e-15 * (o - 9.2e-12) / 1e-12) for o in offs]
    rows = rows if order else rows[::-1]
    monkeypatch.setattr(loop, "deck_run0_a", lambda *args: "")
    monkeypatch.setattr(loop, "run_deck", lambda *args: ({"ref_path_s": 0.3e-9}, log_of(rows)))
    got = loop.run0_a(Corner(tmp_path), FIT)
    assert got["static_offset_s"] == pytest.approx(9.2e-12, abs=1e-16)
    assert got["c1_charge_c"] == pytest.approx(1e-17)


def test_run0_a_with_a_missing_trial_or_path_fails(monkeypatch, tmp_path):
    rows = [(0.0, o * 1e-12, 0.0, 0.14e-15 * o) for o in (-200, 200, 1, -1, 0.5)]
    monkeypatch.setattr(loop, "deck_run0_a", lambda *args: "")
    monkeypatch.setattr(loop, "run_deck", lambda *args: ({"ref_path_s": 0.3e-9}, log_of(rows[:4])))
    with pytest.raises(SimError, match="trials"):
        loop.run0_a(Corner(tmp_path), FIT)
    monkeypatch.setattr(loop, "run_deck", lambda *args: ({}, log_of(rows)))
    with pytest.raises(SimError, match="ref_path_s"):
        loop.run0_a(Corner(tmp_path), FIT)
    monkeypatch.setattr(loop, "run_deck", lambda *args: ({"ref_path_s": -1.0}, log_of(rows)))
    with pytest.raises(SimError, match="path"):
        loop.run0_a(Corner(tmp_path), FIT)


# THE DECKS

def test_run0_a_holds_c1_and_counts_both_pump_pins(monkeypatch):
    monkeypatch.setattr(loop, "kit_cells", lambda *args: "")
    monkeypatch.setattr(loop, "fb_flops", lambda *args: "")
    deck = loop.deck_run0_a(Corner("."), FIT)
    assert "Vc1 c1 0 0.70000" in deck
    assert "Xcp up upb dn dnb cpo cpc vmid" in deck
    assert "integ i(vcps)" in deck and "integ i(vcpc)" in deck
    assert "olas_vcodiv_bhv" in deck and "k1=0 k2=0" in deck and "Xvd vctrl en fb dfb" in deck
    assert f"method=trap {loop.TOL_A}" in deck and f"tran {loop.STEP_A:g}" in deck


def test_run_a_is_placed_from_the_offset_it_is_given(monkeypatch):
    monkeypatch.setattr(loop, "kit_cells", lambda *args: "")
    monkeypatch.setattr(loop, "fb_flops", lambda *args: "")
    deck = loop.deck_run_a(Corner("."), FIT, 9.2e-12)
    assert f"let tst = tfb - ({9.2e-12 + loop.PHASE_ERROR_T:.6e})" in deck
    assert "Xvd vctrl en fb 0 vdd 0 olas_vcodiv_bhv" in deck
    deck = loop.deck_run_a(Corner("."), FIT, 9.2e-12, error=0.0)
    assert f"let tst = tfb - ({9.2e-12:.6e})" in deck
