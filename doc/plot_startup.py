"""Draw doc/startup_ff.png from two runs of the start-up bench at one point.

    python3 doc/plot_startup.py TITLE BEFORE_FOLDER AFTER_FOLDER

Each folder is a run folder of the bench (search.txt and search.log). The
PNG is a generated file, committed with this generator; TITLE names the
runs.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks  # noqa: E402

BIN = 5e-9


def read(folder):
    with open(os.path.join(folder, "search.log")) as f:
        log = f.read()
    found = re.findall(r"^en_vco_s = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        sys.exit(f"{folder}: {len(found)} en_vco_s lines, one expected")
    t, _, gate, _, rail = blocks.read_columns(os.path.join(folder, "search.txt"), 5)
    return float(found[0]), np.asarray(t), np.asarray(gate), np.asarray(rail)


def rate(t, v, t0):
    up = blocks.crossings(t, v)
    edges = np.arange(t0, t[-1] - BIN, BIN)
    out = []
    for a in edges:
        c = up[(up >= a) & (up < a + BIN)]
        swing = np.abs(v[(t >= a) & (t < a + BIN)]).max()
        out.append((len(c) - 1) / (c[-1] - c[0]) if len(c) >= 2 and swing > 0.1 else np.nan)
    return edges + BIN / 2, np.array(out)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    title, runs = sys.argv[1], {"before": sys.argv[2], "after": sys.argv[3]}
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for label, folder in runs.items():
        t_vco, t, gate, rail = read(folder)
        a1.plot(t * 1e6, rail, lw=1, label=f"{label} the precharge")
        centres, f = rate(t, gate, t_vco)
        a2.plot(centres * 1e6, f / 1e9, ".", ms=3, label=f"{label} the precharge")
        a1.axvline(t_vco * 1e6, lw=0.6, ls=":", color=a1.lines[-1].get_color())
    a1.set_ylabel("L1's tap (V)")
    a1.legend(fontsize=7)
    a2.axhspan(3.3, 4.8, color="g", alpha=0.1, label="tank mode, 3.3-4.8 GHz")
    a2.set_ylabel("gate coil's crossings (GHz)")
    a2.set_xlabel("time from reset (us); en_bias at 10 ns, en_vco dotted")
    a2.legend(fontsize=7)
    a1.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "startup_ff.png"))


if __name__ == "__main__":
    main()
