"""Bench `loop`: the whole transistor loop of Olas at one corner.

Every block is the transistor circuit from cells/ (olas_pll and its levels);
the test around it is ideal: supplies, the 125 MHz reference, the logic's
static outputs and the ADC's 200 fF clock load on each side.

Runs, all at this corner and temperature, one ngspice thread each:
  1. preset decks: the VCO level and the bias alone (the divider's and the
     buffer's inputs as capacitors), kicked, at two trial vctrl for the
     preset code: the free-running frequency gives the vctrl near lock and,
     when that lies more than PRESET_NEAR from vmid, the next code to try;
     the preset is the code whose lock point lies nearest vmid, as the band
     search would leave it (at most MAX_PRESET_TRIES codes);
  2. the whole loop, open (pump off), vctrl held by the filter at that
     voltage, to time the divider's edges;
  3. the same deck with the loop closed at T_CLOSE and the reference placed
     PHASE_STEP ahead of fb: a 0.5 ns reference phase step.
The VCO starts in class C from a tank set 0.8 V out of balance; its start-up
from en (class B, then class C) is measured by the vco bench.
From run 3 it prints:
  lock_err_ps       largest distance of the ref-to-fb edge offset from its
                    settled value over the last 20 reference cycles, where
                    the settled value is the offset's mean over those cycles
  static_offset_ps  that settled value (fb after ref is positive; DR-10)
  settle_us         time from the step until the offset stays within 5 ps
                    of its settled value
  power_mw          supply power of every block in lock, over the last 20
                    reference cycles, and p_<block>_mw for each (DR-9)

While the loop was brought up, blocks were swapped one at a time for their
behavioural models (benches/behavioural.spice): OLAS_SWAP="vco,divider"
in the environment does that for a run and says so on stderr and in the
figure behavioural_blocks. The sign-off run never sets it.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import olas_spice as sp  # noqa: E402

FREF = 125e6                 # ref_b: 4.00 GHz with N = 32
N_DIV = 32
PHASE_STEP = 0.5e-9          # reference leads fb by this at the step
T_CLOSE = 100e-9             # loop closes (en_cp) here: VCO and divider settled
T_LOCKED = 1.7e-6            # closed-loop run after the step (the model
                             # settles a 0.5 ns step to 5 ps in 1.42 us)
T_PRESET = 25e-9             # preset deck: kicked VCO, frequency from 15 ns on
C_TANK_LOAD = 40e-15         # preset deck: divider (32 fF) and buffer (8 fF)
                             # inputs on each tank side
STEP_MAX = 5e-12             # 50 steps a cycle of the 4 GHz VCO
CODE_GUESS = 6               # preset code tried first: nearest 4.00 GHz at
                             # vmid in the vco bench at tt
MAX_PRESET_TRIES = 6         # codes tried, at most, for the preset
PRESET_NEAR = 0.12           # V: half a code step (70 MHz at ~300 MHz/V)
VCTRL_TRIAL = (-0.1, 0.1)    # trial vctrl around vmid for the preset
C_ADC = 200e-15              # ADC clock pin + wire, per side
BLOCKS = ("bias", "vco", "div", "buf", "pfd", "cp")
WINDOW = 20                  # reference cycles judged at the end
SWAPPABLE = ("vco", "divider", "pfd", "cp")


def swapped():
    """Blocks to run as behavioural models (bring-up only, see above)."""
    names = [s.strip() for s in os.environ.get("OLAS_SWAP", "").split(",") if s.strip()]
    bad = [n for n in names if n not in SWAPPABLE]
    if bad:
        raise sp.SimError(f"OLAS_SWAP names {bad}; swappable blocks: {SWAPPABLE}")
    return names


def pll_level(corner):
    """The pll level as the deck includes it: the committed one, or a copy
    with the OLAS_SWAP blocks replaced by their behavioural models."""
    names = swapped()
    if not names:
        return f".include {sp.level('pll')}\n"
    with open(sp.level("pll")) as f:
        text = f.read()
    for n in names:
        text = text.replace(f" olas_{n}\n", f" olas_{n}_bhv\n")
    path = os.path.join(corner.dir, "pll_swapped.spice")
    with open(path, "w") as f:
        f.write(text)
    print(f"behavioural blocks in this run: {', '.join(names)}", file=sys.stderr)
    bhv = os.path.join(sp.ROOT, "benches", "behavioural.spice")
    return f".include {bhv}\n.include {path}\n"


def deck(corner, code, vctrl, t_stop, t_save, ref_delay=None):
    """The whole-loop deck. ref_delay None leaves the loop open (pump off)."""
    vdd = corner.vdd
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    icp_code = 6                                   # 140 uA, the default
    icp_bits = [(icp_code >> k) & 1 for k in (3, 2, 1, 0)]
    tref = 1.0 / FREF
    lines = ["* Olas whole transistor loop", corner.includes(),
             f".include {sp.level('vco')}", f".include {sp.level('divider')}",
             pll_level(corner),
             "vdd vdd 0 {vdd}"]
    for name, b in zip(("b3", "b2", "b1", "b0"), bits):
        lines.append(f"v{name} {name} 0 {b * vdd}")
    for name, b in zip(("icp3", "icp2", "icp1", "icp0"), icp_bits):
        lines.append(f"v{name} {name} 0 {b * vdd}")
    lines += [
        "ven_bias en_bias 0 {vdd}",
        "ven_vco en_vco 0 {vdd}",
        "ven_div en_div 0 {vdd}",
        "ven_buf en_buf 0 {vdd}",
        "vhold hold 0 0",
        # class C from the start: the tank starts near its amplitude (the
        # start-up from en, class B then class C, is the vco bench's)
        "vvint_c vint_c 0 {vdd}",
    ]
    if ref_delay is None:
        lines += ["ven_cp en_cp 0 0", "vref ref 0 0"]
    else:
        lines += [f"ven_cp en_cp 0 pwl(0 0 {T_CLOSE - 1e-9:.4g} 0 {T_CLOSE:.4g} {vdd})",
                  f"vref ref 0 pulse(0 {vdd} {ref_delay:.6g} 30p 30p "
                  f"{tref / 2 - 30e-12:.6g} {tref:.6g})"]
    lines += [
        "xpll ref fb clkp clkn vctrl b3 b2 b1 b0 icp3 icp2 icp1 icp0",
        "+ en_bias en_vco en_div en_buf en_cp hold vint_c ready vdd 0 olas_pll",
        f"cadc_p clkp 0 {C_ADC:.4g}",
        f"cadc_n clkn 0 {C_ADC:.4g}",
        # vctrl and the filter's R-C1 node start at the preset voltage; the
        # tank starts 0.8 V differential out of balance, near its amplitude,
        # so the VCO settles in tens of ns.
        f".ic v(vctrl)={vctrl:.5f} v(xpll.c1)={vctrl:.5f}",
        ".ic v(xpll.outp)={vtank+0.4} v(xpll.outn)={vtank-0.4}",
        ".option method=trap",
        f".tran {STEP_MAX:.3g} {t_stop:.6g} {t_save:.6g} {STEP_MAX:.3g}",
        ".control",
        "save ref fb vctrl " + " ".join(f"v.xpll.vam_{b}#branch" for b in BLOCKS),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt ref fb vctrl " + " ".join(f"v.xpll.vam_{b}#branch" for b in BLOCKS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def preset_deck(corner, code, vctrl):
    """VCO level and bias alone, the divider's and buffer's inputs as
    capacitors: a kicked class-C transient whose period, counted over the
    last 10 ns, gives the free-running frequency at this code and vctrl."""
    vdd = corner.vdd
    bits = "\n".join(f"vb{k} b{k} 0 {((code >> k) & 1) * vdd}" for k in range(4))
    vco, bhv = "olas_vco", ""
    if "vco" in swapped():
        vco = "olas_vco_bhv"
        bhv = f".include {os.path.join(sp.ROOT, 'benches', 'behavioural.spice')}\n"
    return f"""* Olas loop bench: preset, code {code}, vctrl {vctrl:.3f} V
{corner.includes()}{bhv}.include {sp.level("vco")}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvint_c vint_c 0 {{vdd}}
xb en ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
xl1 icml icml 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv outp outn vctrl b3 b2 b1 b0 en vdd 0 ivco vint {vco}
{bits}
vvc vctrl 0 {vctrl:.5f}
cldp outp 0 {C_TANK_LOAD:.3g}
cldn outn 0 {C_TANK_LOAD:.3g}
ikick outp 0 pulse(0 5m 0.1n 10p 10p 100p 1)
.option method=trap
.save v(outp) v(outn)
.control
tran {STEP_MAX:.3g} {T_PRESET:.4g}
let vd = v(outp) - v(outn)
meas tran vtank find v(outp) at=0
meas tran tp trig vd val=0 td={T_PRESET - 10e-9:.4g} rise=1 targ vd val=0 td={T_PRESET - 10e-9:.4g} rise=31
let fvco = 30 / tp
echo "fvco = $&fvco"
echo "vtank = $&vtank"
.endc
.end
"""


def with_kick(text, vtank):
    return text.replace("{vtank+0.4}", f"{vtank + 0.4:.5f}").replace(
        "{vtank-0.4}", f"{vtank - 0.4:.5f}")


def waves(folder):
    cols = {}
    with open(os.path.join(folder, "waves.txt")) as f:
        names = f.readline().split()
        data = [list(map(float, ln.split())) for ln in f if ln.strip()]
    if not data:
        raise sp.SimError(f"{folder}/waves.txt holds no data")
    for i, name in enumerate(names):
        cols[name] = [row[i] for row in data]
    return cols


def rising_edges(t, v, level):
    """Times where v rises through level, by linear interpolation."""
    out = []
    for i in range(1, len(v)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def preset(corner):
    """Preset code and vctrl near lock, from the preset decks: as the band
    search would leave it, the code whose lock point lies nearest vmid,
    taken as soon as that is within PRESET_NEAR of vmid (half a code step in
    vctrl), the vctrl near lock interpolated between two trial points."""
    vmid = corner.vdd / 2
    target = FREF * N_DIV
    code = CODE_GUESS
    tried = {}
    for _ in range(MAX_PRESET_TRIES):
        vs = [vmid + dv for dv in VCTRL_TRIAL]
        jobs = [(os.path.join(corner.dir, f"preset_c{code}_{i}"), "preset.sp",
                 preset_deck(corner, code, v)) for i, v in enumerate(vs)]
        (r0, _), (r1, _) = sp.run_many(jobs)
        (f0, vtank), (f1, _) = sp.need(r0, "fvco", "vtank"), sp.need(r1, "fvco", "vtank")
        slope = (f1 - f0) / (vs[1] - vs[0])
        print(f"preset code {code}: {f0 / 1e6:.1f} MHz at {vs[0]:.3f} V, "
              f"{f1 / 1e6:.1f} MHz at {vs[1]:.3f} V", file=sys.stderr)
        if slope <= 0:
            raise sp.SimError(f"code {code}: frequency does not rise with vctrl")
        vlock = vs[0] + (target - f0) / slope
        tried[code] = (vlock, slope, vtank, f0, f1)
        if abs(vlock - vmid) <= PRESET_NEAR:
            break
        # the next code toward the target (code 0 is the highest frequency)
        nxt = code - 1 if vlock > vmid else code + 1
        if not 0 <= nxt <= 15 or nxt in tried:
            break
        code = nxt
    code = min(tried, key=lambda c: abs(tried[c][0] - vmid))
    vlock, slope, vtank, _, _ = tried[code]
    if not 0.4 <= vlock <= corner.vdd - 0.4:
        raise sp.SimError("no preset code reaches 4.00 GHz inside the vctrl window: "
                          + "; ".join(f"code {c}: {t[3] / 1e6:.0f}-{t[4] / 1e6:.0f} MHz"
                                      for c, t in sorted(tried.items())))
    print(f"preset: code {code}, vctrl {vlock:.3f} V", file=sys.stderr)
    return code, vlock, slope, vtank


def body(corner):
    code, vlock, kvco, vtank = preset(corner)
    # Run 2: time the divider's edges at the preset, loop still open.
    folder2 = os.path.join(corner.dir, "edges")
    sp.run(folder2, "open.sp",
           with_kick(deck(corner, code, vlock, T_CLOSE + 3 / FREF, T_CLOSE - 20e-9), vtank))
    w2 = waves(folder2)
    edges = rising_edges(w2["time"], w2["fb"], corner.vdd / 2)
    after = [t for t in edges if t > T_CLOSE + 1e-9]
    if not after:
        raise sp.SimError("no fb edge after the loop closes")
    ref_delay = after[0] - PHASE_STEP
    # Run 3: the loop closes at T_CLOSE with the reference 0.5 ns ahead.
    t_stop = T_CLOSE + T_LOCKED
    folder3 = os.path.join(corner.dir, "locked")
    text3 = with_kick(deck(corner, code, vlock, t_stop, T_CLOSE - 10e-9, ref_delay), vtank)
    sp.run(folder3, "loop.sp", text3)
    w = waves(folder3)
    t = w["time"]
    refs = rising_edges(t, w["ref"], corner.vdd / 2)
    fbs = rising_edges(t, w["fb"], corner.vdd / 2)
    tref = 1.0 / FREF
    offsets = []                                   # (ref time, fb - ref)
    for tr in refs:
        near = min(fbs, key=lambda tf: abs(tf - tr)) if fbs else None
        if near is None or abs(near - tr) > tref / 2:
            raise sp.SimError(f"no fb edge within half a period of the ref edge at {tr * 1e9:.2f} ns:"
                              " the loop slipped a cycle")
        offsets.append((tr, near - tr))
    if len(offsets) < WINDOW + 10:
        raise sp.SimError(f"only {len(offsets)} reference edges in the closed-loop run")
    last = [x for _, x in offsets[-WINDOW:]]
    settled = sum(last) / len(last)
    lock_err = max(abs(x - settled) for x in last)
    outside = [tr for tr, x in offsets if abs(x - settled) > 5e-12]
    settle = (outside[-1] - offsets[0][0] + tref) if outside else 0.0
    with open(os.path.join(corner.dir, "offsets.csv"), "w") as f:
        f.write("# ref edge time (s), fb minus ref (s): loop bench, closed-loop run\n")
        for tr, x in offsets:
            f.write(f"{tr:.6e},{x:.6e}\n")
    # Power over the last WINDOW reference cycles. vam_<block> runs from vdd
    # (+) to the block's supply (-): its branch current is the block's
    # supply current.
    t_from = refs[-1] - WINDOW * tref
    k0 = next(k for k in range(1, len(t)) if t[k] > t_from)
    power = {}
    for b in BLOCKS:
        i_sup = w[f"v.xpll.vam_{b}#branch"]
        acc = 0.0
        for k in range(k0, len(t)):
            acc += 0.5 * (i_sup[k] + i_sup[k - 1]) * (t[k] - t[k - 1])
        power[b] = corner.vdd * acc / (t[-1] - t_from)
    vctrl_end = sum(w["vctrl"][-200:]) / 200
    figures = {
        "lock_err_ps": lock_err * 1e12,
        "static_offset_ps": settled * 1e12,
        "settle_us": settle * 1e6,
        "power_mw": sum(power.values()) * 1e3,
    }
    figures.update({f"p_{b}_mw": p * 1e3 for b, p in power.items()})
    figures.update({
        "preset_code": code,
        "vctrl_preset_v": vlock,
        "vctrl_lock_v": vctrl_end,
        "kvco_mhz_per_v": kvco / 1e6,
        "fb_edges": len(offsets),
        "behavioural_blocks": len(swapped()),
    })
    sp.report(figures)


if __name__ == "__main__":
    sp.main(body)
