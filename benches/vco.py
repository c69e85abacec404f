"""vco: the VCO level at one corner (signoff sets it) with the real bias.

Every bank code runs as one deck: a loop over vctrl (0.4 V to vdd - 0.4 V in
six equal steps, vmid among them) of short kicked transients, trap, 50 steps
a cycle at 4 GHz; the frequency is counted over 30 settled cycles.  A start-up
deck (code 7, vmid) runs en rising, class B (vint_c = 0), then the step to
class C 150 ns later.

Printed figures (name = number):
  cover_margin_mhz     min(3840 - lowest, highest - 4000) over codes and window
  overlap_min_pct      least overlap of adjacent codes, share of their step
  kvco_3840_mhz_per_v, kvco_4000_mhz_per_v   slope where the best code locks
  vctrl_3840_v, vctrl_4000_v, code_3840, code_4000   that lock point
  amp_vpk_diff, core_ma  differential peak and VCO supply current at 4.00 GHz
  startup_ns           en rising to 90 % of the final amplitude
  stress_core_vds_v, stress_core_vgs_v, stress_core_vgd_v, stress_var_v,
  stress_sw_v          largest over the cycle, over every code and vctrl run
  f_code0_vmid_mhz, f_code15_vmid_mhz, step_4000_mhz, reach_min_mhz
The per-code table goes to stderr and to vco_codes.txt in $SIGNOFF_DIR.
"""
import os
import sys

import numpy as np

from olas_spice import SimError, level, main, read_wrdata, report, run_many

F_LO, F_HI = 3840.0, 4000.0   # the two targets, MHz
N_VC = 7                      # vctrl points: 0.4 .. vdd - 0.4, vmid the middle
T_RUN, T_MEAS = 25e-9, 15e-9  # transient length, start of the measurement
STEP = 5e-12                  # 50 steps a cycle at 4 GHz
T_START = 300e-9              # start-up run
CODE_START = 7                # start-up at the middle of the band
T_CLASS_C = 150e-9            # vint_c rises this long after en


def bench_top(c, vint_c, en):
    """Bias, VCO level, loads and sources shared by every deck."""
    return f"""{c.includes()}.include {level("vco")}
Vdd vdd 0 {{vdd}}
Vdv vddv 0 {{vdd}}
Ven_b enb_ 0 {{vdd}}
{en}
{vint_c}
* bias: the real cell; its other outputs into nfet diode loads
Xb enb_ ready ivco icml ibuf iref vmid vint vdd 0 vint_c olas_bias
Xl1 icml icml 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl3 iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xv outp outn vctrl b3 b2 b1 b0 en vddv 0 ivco vint olas_vco
* divider and output-buffer inputs: 30 fF a side (estimate)
Cldp outp 0 30f
Cldn outn 0 30f
"""


# every terminal pair watched over the cycle: (group, node a, node b)
PAIRS = ([("vds", d, "xv.tail") for d in ("outp", "outn", "xv.gp", "xv.gn")]
         + [("vgs", g, "xv.tail") for g in ("xv.gp", "xv.gn")]
         + [("vgd", "outp", "xv.gn"), ("vgd", "outn", "xv.gp"), ("vgd", "xv.gp", "xv.gn")]
         + [("var", f"xv.xcore.gv{s}{k}", "vctrl") for s in "pn" for k in range(1, 5)]
         + [("sw", f"b{k}", f"xv.xcore.sb{k}{s}") for k in range(4) for s in "pn"]
         + [("sw", f"xv.xcore.sb{k}p", f"xv.xcore.sb{k}n") for k in range(4)])
GROUPS = ["vds", "vgs", "vgd", "var", "sw"]
STRESS = "".join(f" let q = abs(v({a})-v({b}))\n meas tran q{i} max q from={T_MEAS} to={T_RUN}\n"
                 for i, (_, a, b) in enumerate(PAIRS))
QLIST = " ".join(f"$&q{i}" for i in range(len(PAIRS)))


def code_deck(c, code, vcs):
    bits = "\n".join(f"Vb{k} b{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4))
    top = bench_top(c, "Vc vint_c 0 {vdd}", "Ven en 0 {vdd}")
    vlist = " ".join(f"{v:.4f}" for v in vcs)
    return f"""* vco: code {code}, vctrl sweep, class C
{top}{bits}
Vvc vctrl 0 0.9
* kick: 0.5 pC into outp
Ikick outp 0 pulse(0 5m 0.1n 10p 10p 100p 1)
.option method=trap
.save v(outp) v(outn) v(xv.gp) v(xv.gn) v(xv.tail) v(vctrl) v(b0) v(b1) v(b2) v(b3) i(vdv)
.save v(xv.xcore.gvp1) v(xv.xcore.gvp2) v(xv.xcore.gvp3) v(xv.xcore.gvp4) v(xv.xcore.gvn1) v(xv.xcore.gvn2) v(xv.xcore.gvn3) v(xv.xcore.gvn4)
.save v(xv.xcore.sb0p) v(xv.xcore.sb0n) v(xv.xcore.sb1p) v(xv.xcore.sb1n) v(xv.xcore.sb2p) v(xv.xcore.sb2n) v(xv.xcore.sb3p) v(xv.xcore.sb3n)
.control
foreach vcv {vlist}
 reset
 alter vvc dc = $vcv
 tran {STEP} {T_RUN}
 let vd = v(outp)-v(outn)
{STRESS} meas tran tp trig vd val=0 td={T_MEAS} rise=1 targ vd val=0 td={T_MEAS} rise=31
 meas tran amp max vd from={T_MEAS} to={T_RUN}
 meas tran idd avg i(vdv) from={T_MEAS} to={T_RUN}
 let fr = 30/tp/1e6
 let ima = -idd*1e3
 echo "pt $vcv $&fr $&amp $&ima {QLIST}"
 destroy all
end
.endc
.end
"""


def start_deck(c, code):
    bits = "\n".join(f"Vb{k} b{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4))
    t_en = 2e-9
    top = bench_top(c, f"Vc vint_c 0 pwl(0 0 {t_en + T_CLASS_C} 0 {t_en + T_CLASS_C + 1e-9} {{vdd}})",
                    f"Ven en 0 pwl(0 0 {t_en} 0 {t_en + 0.1e-9} {{vdd}})")
    return f"""* vco: start-up from en, class B then class C, code {code}
{top}{bits}
Vvc vctrl 0 {{vdd/2}}
* the circuit is symmetric: 10 fC every 10 ns stands for the noise that
* starts it (~5 mV on the tank, under 1 % of the amplitude)
Ikick outp 0 pulse(0 0.1m {t_en + 0.5e-9} 10p 10p 100p 10n)
.option method=trap
.save v(outp) v(outn)
.control
tran {STEP} {T_START}
let vd = v(outp)-v(outn)
wrdata start.dat vd
.endc
.end
"""


def cycles(vcs, rows):
    """Rows 'pt vctrl f amp mA q0..qN' in order of vctrl, reduced to
    [vctrl, f, amp, mA, largest of each stress group]."""
    out = []
    for ln in rows:
        p = ln.split()
        if len(p) == 5 + len(PAIRS) and p[0] == "pt":
            x = [float(v) for v in p[1:]]
            q = x[4:]
            out.append(x[:4] + [max(q[i] for i, pr in enumerate(PAIRS) if pr[0] == g)
                                for g in GROUPS])
    if len(out) != len(vcs):
        raise SimError(f"expected {len(vcs)} vctrl points, got {len(out)}")
    return np.array(out)


def lock_point(vcs, f, target):
    """vctrl where the curve f(vctrl) reaches target, and its slope there."""
    order = np.argsort(f)
    vl = float(np.interp(target, f[order], vcs[order]))
    k = int(np.clip(np.searchsorted(vcs, vl), 1, len(vcs) - 2))
    a = np.polyfit(vcs[k - 1:k + 2], f[k - 1:k + 2], 2)
    return vl, float(np.polyval(np.polyder(a), vl))


def body(c):
    vdd = c.vdd
    vcs = np.linspace(0.4, vdd - 0.4, N_VC)
    jobs = [(os.path.join(c.dir, f"code{k:02d}"), f"code{k:02d}.sp", code_deck(c, k, vcs))
            for k in range(16)]
    sdir = os.path.join(c.dir, "start")
    jobs.insert(0, (sdir, "start.sp", start_deck(c, CODE_START)))  # longest first
    res = run_many(jobs)[1:]
    tab = np.array([cycles(vcs, out.splitlines()) for _, out in res])  # [code, vc, col]
    f = tab[:, :, 1]
    imid = N_VC // 2
    fmid = f[:, imid]
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise SimError("a code did not oscillate")

    lines = [f"# vco codes at {c.name} {c.temp:g} C, vdd {vdd:g} V: f in MHz",
             "# code  " + "  ".join(f"vc={v:.3f}" for v in vcs) + "  amp@vmid  mA@vmid"]
    for k in range(16):
        lines.append(f"{k:5d}  " + "  ".join(f"{x:9.1f}" for x in f[k])
                     + f"  {tab[k, imid, 2]:8.3f}  {tab[k, imid, 3]:7.2f}")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(c.dir, "vco_codes.txt"), "w") as fh:
        fh.write(text)
    sys.stderr.write(text)

    # range and overlap: code k+1 is the next lower band
    cover = min(F_LO - f.min(), f.max() - F_HI)
    overlap = min(100.0 * (f[k + 1].max() - f[k].min()) / (fmid[k] - fmid[k + 1])
                  for k in range(15))

    fig = {"cover_margin_mhz": cover, "overlap_min_pct": overlap}
    locks = {}
    for target, name in ((F_LO, "3840"), (F_HI, "4000")):
        inside = [k for k in range(16) if f[k].min() <= target <= f[k].max()]
        pool = inside or list(range(16))
        k = min(pool, key=lambda j: abs(fmid[j] - target))
        vl, kv = lock_point(vcs, f[k], target)
        locks[name] = (k, vl)
        fig[f"kvco_{name}_mhz_per_v"] = kv
        fig[f"vctrl_{name}_v"] = vl
        fig[f"code_{name}"] = k

    # amplitude and current at the 4.00 GHz lock point (interpolated)
    k4, v4 = locks["4000"]
    fig["amp_vpk_diff"] = float(np.interp(v4, vcs, tab[k4, :, 2]))
    fig["core_ma"] = float(np.interp(v4, vcs, tab[k4, :, 3]))

    # start-up (mid-band code), class B then class C
    t, vd = read_wrdata(os.path.join(sdir, "start.dat"))
    t, vd = np.array(t), np.abs(np.array(vd))
    edges = np.arange(0.0, t[-1], 1e-9)          # 1 ns bins (4 cycles)
    idx = np.searchsorted(t, edges)
    env = np.array([vd[a:b].max() if b > a else 0.0 for a, b in zip(idx[:-1], idx[1:])])
    tenv = edges[1:]
    final = env[-20:].mean()
    if final < 0.1:
        raise SimError(f"start-up: no oscillation ({final:.3f} V at the end)")
    below = np.where(env < 0.9 * final)[0]
    fig["startup_ns"] = (tenv[below[-1] + 1] - 2e-9) * 1e9 if len(below) else 0.0

    fig["stress_core_vds_v"] = tab[:, :, 4].max()
    fig["stress_core_vgs_v"] = tab[:, :, 5].max()
    fig["stress_core_vgd_v"] = tab[:, :, 6].max()
    fig["stress_var_v"] = tab[:, :, 7].max()
    fig["stress_sw_v"] = tab[:, :, 8].max()
    fig["f_code0_vmid_mhz"] = fmid[0]
    fig["f_code15_vmid_mhz"] = fmid[15]
    k = int(np.argmin(np.abs(fmid - F_HI)))
    j = k + 1 if (fmid[k] > F_HI and k < 15) or k == 0 else k - 1
    fig["step_4000_mhz"] = abs(fmid[k] - fmid[j])
    # reach from vmid on both sides, at the codes that lock the targets (DR-4)
    fig["reach_min_mhz"] = min(min(fmid[k] - f[k, 0], f[k, -1] - fmid[k])
                               for k in {locks["3840"][0], locks["4000"][0]})

    report(fig)


if __name__ == "__main__":
    main(body)
