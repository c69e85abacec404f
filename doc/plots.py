import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff")


def tuning(path, out, run):
    """Frequency against vctrl for every bank code (vco bench table:
    '# code  vc=0.400 ... amp@vmid  mA@vmid', then a row a code)."""
    codes = {}
    vctrl = None
    with open(path) as f:
        for ln in f:
            if ln.startswith("# code"):
                vctrl = [float(w[3:]) for w in ln.split() if w.startswith("vc=")]
            elif ln.strip() and not ln.startswith("#"):
                parts = ln.split()
                codes[int(parts[0])] = [float(x) for x in parts[1:1 + len(vctrl)]]
    if vctrl is None or not codes:
        sys.exit(f"{path}: no '# code' header or no code rows")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for code, f_mhz in sorted(codes.items()):
        ax.plot(vctrl, np.array(f_mhz) / 1e3, marker=".", lw=1, label=str(code))
    for f_t in (3.84, 4.00):
        ax.axhline(f_t, color="k", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"VCO tuning by bank code, vco bench, tt 27 C ({run})", fontsize=9)
    ax.legend(ncol=4, fontsize=6, title="code", title_fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock(path, out, run):
    """The ref-to-fb edge offset of the loop bench's run T: the whole
    transistor loop closed with the reference ahead of fb."""
    data = np.loadtxt(path, delimiter=",", comments="#")
    t_us = (data[:, 0] - data[0, 0]) * 1e6
    x_ps = data[:, 1] * 1e12
    final = x_ps[-20:].mean()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(t_us, x_ps, lw=1)
    a1.set_ylabel("fb - ref (ps)")
    a1.set_title(f"Run T, tt: calibrated vctrl, 30 ps error after 20 cycles in lock ({run})", fontsize=9)
    a2.plot(t_us, x_ps - final, lw=1)
    a2.axhspan(-5, 5, color="g", alpha=0.15, label="within 5 ps of the last 20 cycles' mean")
    a2.set_ylim(-25, 25)
    a2.set_xlabel("time after the loop closes (us)")
    a2.set_ylabel("offset - final (ps)")
    a2.legend(fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def step(path, out, run):
    """The ref-to-fb edge offset of the loop bench's run B: the whole
    transistor loop started in lock, then a later reference edge."""
    data = np.loadtxt(path, delimiter=",", comments="#")
    k = np.arange(len(data))
    x_ps = data[:, 1] * 1e12
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.plot(k, x_ps, marker=".", lw=1)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("fb - ref (ps)")
    ax.set_title(f"Loop in lock, 0.5 ns reference step, run B, tt ({run})", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def first(*paths):
    for path in paths:
        if os.path.exists(path):
            return path
    sys.exit("missing run output: none of " + ", ".join(paths))


def main():
    spec = os.path.join(RUNS, "olas", "spec")          # make test (signoff run)
    vco = first(os.path.join(spec, "vco", "tt_temp_27", "vco_codes.txt"),
                os.path.join(RUNS, "olas.sim.vco", "spec", "vco", "tt_temp_27.0", "vco_codes.txt"))
    loop = first(os.path.join(spec, "loop", "tt", "offsets_run_b.csv"),
                 os.path.join(RUNS, "olas.sim.loop", "spec", "loop", "tt", "offsets_run_b.csv"))
    lock_t = first(os.path.join(spec, "loop", "tt", "offsets_run_t.csv"),
                   os.path.join(RUNS, "olas.sim.loop", "spec", "loop", "tt", "offsets_run_t.csv"))
    print(f"tuning from {vco}\nstep from {loop}\nlock from {lock_t}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            stdout=subprocess.PIPE).stdout.strip() or "no commit"

    def run(path):
        return ("signoff run" if path.startswith(spec) else "signoff sim") + f" at {commit}"
    tuning(vco, os.path.join(ROOT, "doc", "tuning_tt.png"), run(vco))
    step(loop, os.path.join(ROOT, "doc", "step_tt.png"), run(loop))
    lock(lock_t, os.path.join(ROOT, "doc", "lock_tt.png"), run(lock_t))


if __name__ == "__main__":
    main()
