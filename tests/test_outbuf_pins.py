import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PINS = os.path.join(ROOT, "benches", "adc_pins.spice")

# the kit's typical metal4 figures, 600 um by 1 um, four pi sections
R_ROUTE = 0.047 * 600
C_ROUTE = (8.42e-18 + 2 * 36.68e-18) * 600
C_PIN = 150e-15
F = 1e9

DECK = """* ADC pins known answer
.include {pins}
Vp p 0 dc 0 ac 1
Vn n 0 dc 0 ac 1
Xpins p n 0 olas_adc_pins
.control
set num_threads=1
ac lin 1 {f} {f}
let cp_ff = imag(-i(vp))/(2*pi*{f})*1e15
let cn_ff = imag(-i(vn))/(2*pi*{f})*1e15
let delay_ps = -ph(v(xpins.pinp))/(2*pi*{f})*1e12
print cp_ff cn_ff delay_ps
.endc
.end
"""


def test_ports_as_the_benches_use_them():
    lines = [ln.split() for ln in open(PINS) if ln.lower().startswith(".subckt")]
    assert lines == [[".subckt", "olas_adc_pins", "clkp", "clkn", "vss"]]


def test_load_and_delay_known_answer(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "pins.sp"
    deck.write_text(DECK.format(pins=PINS, f=F))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    got = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("cp_ff", "cn_ff", "delay_ps"):
            got[parts[0].strip()] = float(parts[1])
    assert set(got) == {"cp_ff", "cn_ff", "delay_ps"}, done.stdout + done.stderr
    total = (C_ROUTE + C_PIN) * 1e15
    assert got["cp_ff"] == pytest.approx(total, rel=0.005)
    assert got["cn_ff"] == pytest.approx(total, rel=0.005)
    # Elmore delay of four pi sections into the pin
    rs, cs = R_ROUTE / 4, C_ROUTE / 4
    elmore = rs * (8 * cs + 4 * C_PIN) * 1e12
    assert got["delay_ps"] == pytest.approx(elmore, rel=0.02)
    assert math.isclose(elmore, 4.92, rel_tol=0.01)
