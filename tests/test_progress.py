import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import olas_spice as sp  # noqa: E402


def test_spice_numbers_with_their_scale():
    assert sp.spice_number("10p") == pytest.approx(10e-12)
    assert sp.spice_number("1.5e-8") == pytest.approx(15e-9)
    assert sp.spice_number("2meg") == pytest.approx(2e6)
    assert sp.spice_number("3m") == pytest.approx(3e-3)
    assert sp.spice_number("100ns") == pytest.approx(100e-9)


def test_words_that_are_not_numbers():
    assert sp.spice_number("$tend") is None
    assert sp.spice_number("p10") is None
    assert sp.spice_number("") is None


def test_simulated_span_sums_every_transient():
    deck = "tran 10p 100n 0 10p\n.control\n  tran 2p 35e-9\ntran 10p $tend 0 10p\n"
    span, unknown = sp.simulated_span(deck)
    assert span == pytest.approx(135e-9)
    assert unknown == 1


def test_progress_line_is_not_a_figure(capsys):
    sp.progress("run_b.sp", "tran 10p 70n")
    err = capsys.readouterr().err
    assert "[run_b.sp] started: 70 ns simulated" in err
    assert not sp.LINE.match(err.strip())


def test_garbled_wrdata_is_a_failed_simulation(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("1e-9 0.5\n2e-9 nan?\n")
    with pytest.raises(sp.SimError):
        sp.read_wrdata(str(path))


def test_empty_wrdata_is_a_failed_simulation(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("\n")
    with pytest.raises(sp.SimError):
        sp.read_wrdata(str(path))
