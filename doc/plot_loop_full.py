"""Draw doc/loop_full_CORNER.png, the lock transient of the loop_full bench.

    python3 doc/plot_loop_full.py COMMIT [CORNER [FOLDER]]   (after `make loop CORNER=tt` at COMMIT)

It reads the run's edge offsets (offsets_run_full.csv), the model's run at
the same start (model_full.csv) and run 0's static offset as the bench
printed it in its command.log, from the corner's run folder (by default
build/signoff/olas.sim.loop_full/spec/loop_full/CORNER, as make loop
leaves it). The
PNG is a generated file, committed with this generator; its title names
the run.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def static_offset_ps(log):
    with open(log) as f:
        found = re.findall(r"^static_offset_ps = (\S+)\s*$", f.read(), re.M)
    if len(found) != 1:
        sys.exit(f"{log}: {len(found)} static_offset_ps lines, one expected")
    return float(found[0])


def main():
    if len(sys.argv) not in (2, 3, 4):
        sys.exit(__doc__)
    commit = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) >= 3 else "tt"
    folder = (sys.argv[3] if len(sys.argv) == 4 else
              os.path.join(ROOT, "build", "signoff", "olas.sim.loop_full", "spec", "loop_full", corner))
    run = np.loadtxt(os.path.join(folder, "offsets_run_full.csv"), delimiter=",", comments="#", ndmin=2)
    model = np.loadtxt(os.path.join(folder, "model_full.csv"), delimiter=",", comments="#", ndmin=2)
    with open(os.path.join(folder, "model_full.csv")) as f:
        settled_model = float(re.search(r"static offset (\S+) s", f.readline()).group(1)) * 1e12
    offset0 = static_offset_ps(os.path.join(folder, "command.log"))

    k = np.arange(len(run))
    x = run[:, 1] * 1e12
    km, xm = model[:, 0], model[:, 1] * 1e12
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    a1.plot(k, x, lw=1, label="transistor loop")
    a1.plot(km, xm, lw=1, ls="--", label="model at the corner's blocks")
    a1.axhline(offset0, color="k", lw=0.6, ls=":", label=f"run 0's static offset ({offset0:+.2f} ps)")
    a1.set_ylabel("fb - ref (ps)")
    a1.legend(fontsize=7)
    a2.semilogy(k, np.abs(x - offset0), lw=1, label="transistor loop, from run 0's offset")
    a2.semilogy(km, np.abs(xm - settled_model), lw=1, ls="--", label="model, from its own static offset")
    a2.axhline(1.0, color="r", lw=0.6, label="1 ps")
    a2.axhline(5.0, color="g", lw=0.6, label="5 ps lock band")
    a2.set_ylim(0.01, 1000)
    a2.set_xlabel("reference cycle after the first pair (8 ns)")
    a2.set_ylabel("|distance| (ps)")
    a2.legend(fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.set_title(f"Whole transistor loop from the preset, 0.25 rad at CLOSE, {corner}\n"
                 f"(signoff sim signoff/olas.toml loop_full --corner {corner} at {commit})", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", f"loop_full_{corner}.png")
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
