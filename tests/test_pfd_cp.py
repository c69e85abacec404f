import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from olas_spice import SimError, need  # noqa: E402
from pfd_cp import mismatch_pct, static_offset_ps, worst  # noqa: E402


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
