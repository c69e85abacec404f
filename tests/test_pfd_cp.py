import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from olas_spice import SimError, need  # noqa: E402
from pfd_cp import fit_line, linear_range_rad, mismatch_pct, static_offset_ps, worst  # noqa: E402


def test_offset_known_answer():
    # 1.4 fC of net up charge at 140 uA is 10 ps of fb lag too many
    assert static_offset_ps(0.0, 1.4, 140.0) == pytest.approx(-10.0)
    assert static_offset_ps(25.0, 1.4, 140.0) == pytest.approx(15.0)


def test_offset_sign_follows_charge():
    assert static_offset_ps(0.0, -2.8, 140.0) == pytest.approx(20.0)


def test_offset_scales_with_current():
    assert static_offset_ps(0.0, 1.4, 70.0) == pytest.approx(-20.0)


def test_offset_without_current_fails():
    with pytest.raises(SimError):
        static_offset_ps(0.0, 1.0, 0.0)


def test_mismatch_known_answer_and_sign():
    assert mismatch_pct(102.0, 98.0) == pytest.approx(4.0)
    assert mismatch_pct(98.0, 102.0) == pytest.approx(-4.0)


def test_mismatch_of_a_dead_side_fails():
    with pytest.raises(SimError):
        mismatch_pct(140.0, 0.0)
    with pytest.raises(SimError):
        mismatch_pct(-1.0, 140.0)


def test_worst_in_both_orders():
    assert worst([0.5, -1.5, 1.0]) == -1.5
    assert worst([1.0, -1.5, 0.5]) == -1.5
    assert worst([2.0, -1.5]) == 2.0
    assert worst([-1.5, 2.0]) == 2.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(SimError):
        worst([])
    with pytest.raises(SimError):
        worst([1.0, float("nan")])


def test_missing_figure_fails():
    with pytest.raises(SimError):
        need({"icp_up_mid_ua": 140.0}, "icp_up_mid_ua", "icp_dn_mid_ua")


# PFD LINEAR RANGE
GRID = (-1.1, -1.0, -0.97, -0.94, -0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9, 0.94, 0.97, 1.0, 1.1)
FULL = 140.0 * 8.3333   # fC a period at 140 uA


def sawtooth(edge_up=0.95, edge_dn=0.95):
    """A PFD that loses the edge arriving inside its reset: linear inside the
    edges, a small charge of the other sign just past them, wrapped past one period."""
    points = []
    for x in GRID:
        if -edge_dn < x < edge_up:
            q = FULL * x
        elif abs(x) < 1.0:
            q = -0.1 * FULL * (1 if x > 0 else -1)
        else:
            q = FULL * (x - (1 if x > 0 else -1))
        points.append((x, q))
    return points


def test_range_known_answer():
    both, up, dn = linear_range_rad(sawtooth())
    assert both == pytest.approx(0.94 * 2 * math.pi)
    assert up == pytest.approx(0.94 * 2 * math.pi)
    assert dn == pytest.approx(0.94 * 2 * math.pi)


def test_range_takes_the_shorter_side_in_both_orders():
    both, up, dn = linear_range_rad(sawtooth(edge_up=0.95, edge_dn=0.92))
    assert (both, up, dn) == pytest.approx((0.9 * 2 * math.pi, 0.94 * 2 * math.pi, 0.9 * 2 * math.pi))
    both, up, dn = linear_range_rad(sawtooth(edge_up=0.92, edge_dn=0.95))
    assert (both, up, dn) == pytest.approx((0.9 * 2 * math.pi, 0.9 * 2 * math.pi, 0.94 * 2 * math.pi))


def test_range_ignores_point_order():
    assert linear_range_rad(list(reversed(sawtooth())))[0] == pytest.approx(0.94 * 2 * math.pi)


def test_range_stops_at_a_bent_point():
    points = [(x, q * 1.1 if x == 0.9 else q) for x, q in sawtooth()]
    assert linear_range_rad(points)[1] == pytest.approx(0.6 * 2 * math.pi)


def test_range_stops_where_charge_falls():
    # a fold back that stays inside the tolerance still ends the range
    points = [(x, FULL * 0.93 if x == 0.94 else q) for x, q in sawtooth()]
    points = [(x, FULL * 0.925 if x == 0.97 else q) for x, q in points]
    assert linear_range_rad(points)[1] == pytest.approx(0.94 * 2 * math.pi)


def test_range_of_swapped_sign_fails():
    with pytest.raises(SimError):
        linear_range_rad([(x, -q) for x, q in sawtooth()])


def test_range_of_garbled_sweep_fails():
    with pytest.raises(SimError):
        linear_range_rad([])
    with pytest.raises(SimError):
        linear_range_rad([(x, float("nan") if x == 0.3 else q) for x, q in sawtooth()])
    with pytest.raises(SimError):
        linear_range_rad(sawtooth() + [(0.3, 0.0)])


def test_range_without_its_edge_fails():
    with pytest.raises(SimError):
        linear_range_rad([(x, FULL * x) for x in GRID if abs(x) <= 0.9])


def test_fit_slope_is_the_charge_a_period():
    assert fit_line(sawtooth())[2] == pytest.approx(FULL)
