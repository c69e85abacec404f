import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402
from olas_spice import SimError  # noqa: E402


class Corner:
    vdd, name = 1.8, "tt"

    def __init__(self, path="."):
        self.dir = str(path)

    def includes(self):
        return ""


def bare_deck(monkeypatch):
    monkeypatch.setattr(loop, "kit_cells", lambda *args: "")
    monkeypatch.setattr(loop, "fb_flops", lambda *args: "")


def capacitors_on(deck, node):
    """Values of the two-pin capacitors from node to ground, in F."""
    out = []
    for line in deck.splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line, re.I)
        if m and {m.group(1), m.group(2)} == {node, "0"}:
            out.append(float(m.group(3)))
    return out


def log_of(path, rows):
    lines = [f"ref_path_s = {path:.4e}"]
    lines += [f"trial {dm} {off:.6e} {q1:.6e} {q2:.6e}" for dm, off, q1, q2 in rows]
    return "\n".join(lines) + "\n"


# THE VCO'S LOAD ON VCTRL

@pytest.mark.parametrize("c_vctrl", [1.12e-12, 2.41e-12])
def test_the_run0_deck_loads_vctrl_with_the_vcos_c(monkeypatch, c_vctrl):
    bare_deck(monkeypatch)
    deck = loop.deck_run0(Corner(), 0.797, c_vctrl)
    assert capacitors_on(deck, "vctrl") == [pytest.approx(c_vctrl, rel=1e-3)]
    assert "Vc1 c1 0 0.79700" in deck
    assert "Vcps cpo vctrl 0" in deck and "Xlpf vctrl c1 0 olas_lpf" in deck


@pytest.mark.parametrize("c_vctrl", [None, 0.0, -1.2e-12, math.nan, math.inf, "1.2 pF", 1.12])
def test_run0_refuses_a_missing_or_unphysical_c_vctrl(monkeypatch, tmp_path, c_vctrl):
    bare_deck(monkeypatch)
    runs = []
    monkeypatch.setattr(loop, "run_deck", lambda *args: runs.append(args) or ({}, ""))
    with pytest.raises(SimError, match="C\\(vctrl\\)"):
        loop.run0(Corner(tmp_path), 0.797, c_vctrl)
    assert not runs


def test_run0_runs_the_loaded_deck_and_reads_its_zero(monkeypatch, tmp_path):
    bare_deck(monkeypatch)
    rows = [(0.0, o * 1e-12, 0.0, 0.12e-15 * (o - 5.2)) for o in (-2600, -200, 200, 0.7, 7.0)]
    decks = []

    def run_deck(folder, name, text, label, stops=0):
        decks.append(text)
        return {"ref_path_s": 0.37e-9}, log_of(0.37e-9, rows)

    monkeypatch.setattr(loop, "run_deck", run_deck)
    got = loop.run0(Corner(tmp_path), 0.797, 1.207e-12)
    assert got["static_offset_s"] == pytest.approx(5.2e-12, abs=1e-16)
    assert capacitors_on(decks[0], "vctrl") == [pytest.approx(1.207e-12, rel=1e-3)]
