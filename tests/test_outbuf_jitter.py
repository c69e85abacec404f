import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "outbuf.sp")
K_B = 1.380649e-23
F0 = 4e9
AMP = 0.35

# Two RC low-passes a side stand in for the pre-amplifier's and S1's outputs:
# each differential pair of nodes carries 2kT/C of resistor noise, and a sine of
# AMP a side through the RC crosses with slew 2·AMP·w·|H|.
KNOWN = """* known answer for the outbuf jitter block
.subckt kn a b
R1 a op 1k
C1 op 0 100f
R2 b on 1k
C2 on 0 100f
R3 a x1p 2k
C3 x1p 0 {cx1}
R4 b x1n 2k
C4 x1n 0 {cx1}
.ends
Vsp sp 0 dc 0 ac 0.5 sin(0 {amp} 4g 0 0 0)
Vsn sn 0 dc 0 ac 0.5 180 sin(0 {amp} 4g 0 0 180)
Xdut sp sn kn
.temp 27
.option method=trap
.control
set num_threads=1
tran 2p 120n 0 2p
{block}
.endc
.end
"""


def jitter_block():
    text = open(BENCH).read()
    start = text.index("* ADDITIVE JITTER")
    end = text.index("* 3.84 GHZ", start)
    return text[start:end]


def run(tmp_path, cx1=50e-15, amp=AMP):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "jitter.sp"
    deck.write_text(KNOWN.format(block=jitter_block(), cx1=cx1, amp=amp))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("jitter_"):
            figures[parts[0].strip()] = float(parts[1])
    return figures, done.stdout + done.stderr


def expected_fs(r, c):
    w = 2 * math.pi * F0
    noise = math.sqrt(2 * K_B * 300.15 / c)
    slew = 2 * AMP * w / math.sqrt(1 + (w * r * c) ** 2)
    return noise / slew * 1e15


def test_known_rc_pairs(tmp_path):
    figures, log = run(tmp_path)
    op = expected_fs(1e3, 100e-15)
    x1 = expected_fs(2e3, 50e-15)
    assert figures["jitter_op_fs"] == pytest.approx(op, rel=0.05), log
    assert figures["jitter_x1_fs"] == pytest.approx(x1, rel=0.05), log
    assert figures["jitter_fs"] == pytest.approx(math.hypot(op, x1), rel=0.05), log


def test_parts_follow_their_own_node(tmp_path):
    figures, log = run(tmp_path, cx1=200e-15)
    assert figures["jitter_op_fs"] == pytest.approx(expected_fs(1e3, 100e-15), rel=0.05), log
    assert figures["jitter_x1_fs"] == pytest.approx(expected_fs(2e3, 200e-15), rel=0.05), log


def test_no_crossing_fails(tmp_path):
    figures, log = run(tmp_path, amp=0)
    assert "jitter_fs" not in figures
    assert "failed" in log
