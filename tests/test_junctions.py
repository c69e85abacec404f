import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FET = re.compile(r"\bsky130_fd_pr__[np]fet_\w+")
NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def expected(w, nf):
    """ad, as, pd, ps (um2, um) of w total width in nf fingers, as the kit's
    schematic symbols write them."""
    wf = w / nf
    return (int((nf + 1) / 2) * wf * 0.29, int((nf + 2) / 2) * wf * 0.29,
            2 * int((nf + 1) / 2) * (wf + 0.29), 2 * int((nf + 2) / 2) * (wf + 0.29))


def junction_faults(text):
    """MOSFET instance lines of a netlist whose ad, as, pd or ps is missing
    or disagrees with their width and fingers by more than 1 %."""
    faults = []
    for number, line in enumerate(text.splitlines(), 1):
        code = re.split(r"\s[$;]", line, maxsplit=1)[0]
        if not code.lstrip()[:1] in ("X", "x") or not FET.search(code):
            continue
        values = {}
        for key in ("w", "nf", "ad", "as", "pd", "ps"):
            m = re.search(rf"\b{key}\s*=\s*{NUMBER}", code, re.I)
            values[key] = float(m.group(1)) if m else None
        missing = [k for k in ("w", "ad", "as", "pd", "ps") if values[k] is None]
        if missing:
            faults.append((number, f"no {', '.join(missing)}"))
            continue
        want = expected(values["w"], int(values["nf"] or 1))
        for key, value in zip(("ad", "as", "pd", "ps"), want):
            if abs(values[key] - value) > 0.01 * value:
                faults.append((number, f"{key}={values[key]:g}, expected {value:.4g}"))
    return faults


NETLISTS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))
                  + glob.glob(os.path.join(ROOT, "benches", "*.sp"))
                  + glob.glob(os.path.join(ROOT, "benches", "*.py")))


@pytest.mark.parametrize("path", NETLISTS, ids=os.path.basename)
def test_every_mosfet_has_junctions(path):
    with open(path) as f:
        assert junction_faults(f.read()) == []


def test_known_answer_single_finger():
    # 2 um, one finger: 0.58 um2 each side, 2 (2 + 0.29) um perimeter
    assert expected(2.0, 1) == pytest.approx((0.58, 0.58, 4.58, 4.58))


def test_known_answer_even_fingers():
    # 24 um in 8 fingers of 3 um: 4 drain and 5 source stripes
    assert expected(24.0, 8) == pytest.approx((3.48, 4.35, 26.32, 32.9))


def test_line_without_junctions_fails():
    line = "XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8\n"
    assert junction_faults(line)[0][1] == "no ad, as, pd, ps"


def test_drain_and_source_swapped_fails():
    line = "XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=4.35 as=3.48 pd=26.32 ps=32.9\n"
    keys = [fault[1].split("=")[0] for fault in junction_faults(line)]
    assert keys == ["ad", "as"]


def test_half_area_fails():
    line = "XM1 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=4.58 ps=4.58\n"
    assert [f[1].split("=")[0] for f in junction_faults(line)] == ["ad"]


def test_comment_and_resistor_lines_are_not_mosfets():
    text = ("* XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
            "XR1 a b vss sky130_fd_pr__res_high_po_0p35 l=10\n"
            "XM2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet_01v8 w=9\n")
    assert junction_faults(text) == []
