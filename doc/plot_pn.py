import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pnoise  # noqa: E402

# RUN FOLDERS
# The pn bench writes pn_sources.txt in its run folder: `signoff run` and
# `signoff sim ... pn --corner ss` leave it under build/signoff.
RUNS = [os.path.join(ROOT, "build", "signoff", name, "spec", "pn", "ss", "pn_sources.txt")
        for name in ("olas", "olas.sim.pn")]
OUT = os.path.join(ROOT, "doc", "pn_ss.png")
LIMIT, TARGET = -106.0, -114.0


def read(path):
    """pn_sources.txt: a title line, total, corner_hz, a `source NAME dBc`
    line a source, and each port's kick span and ISF samples."""
    title, total, corner, sources = None, None, None, {}
    isf, span = {"tank": [], "gate": []}, {}
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if ln.startswith("#"):
                title = ln[1:].strip()
            elif parts[0] == "total":
                total = float(parts[1])
            elif parts[0] == "corner_hz":
                corner = float(parts[1])
            elif parts[0] == "source":
                sources[parts[1]] = float(parts[2])
            elif parts[0] in ("span_tank", "span_gate"):
                span[parts[0][5:]] = float(parts[1])
            elif parts[0] in ("isf_tank", "isf_gate"):
                isf[parts[0][4:]].append((float(parts[1]), float(parts[2])))
            else:
                sys.exit(f"{path}: unreadable line {ln.strip()}")
    if title is None or total is None or corner is None or not sources or len(span) != 2:
        sys.exit(f"{path}: title, total, corner, sources or spans missing")
    return title, total, corner, sources, isf, span


def main():
    found = [p for p in RUNS if os.path.exists(p)]
    if not found:
        sys.exit("no pn run: run `signoff sim signoff/olas.toml pn --corner ss` first")
    path = max(found, key=os.path.getmtime)
    title, total, corner, sources, isf, span = read(path)
    fig, (a1, a2, a3) = plt.subplots(1, 3, figsize=(13, 4.4), dpi=100,
                                     gridspec_kw={"width_ratios": [4, 3, 3]})

    # SOURCES AT 1 MHZ
    shown = sorted((n for n in sources if sources[n] > -160), key=sources.get)
    colors = ["tab:orange" if n.startswith("fm_") else "tab:blue" for n in shown]
    a1.barh(shown, [sources[n] + 160 for n in shown], left=-160, color=colors)
    a1.axvline(total, color="k", lw=1.5)
    a1.axvline(LIMIT, color="r", lw=1, ls="--")
    a1.axvline(TARGET, color="g", lw=1, ls="--")
    a1.text(total + 0.5, len(shown) - 3, f"total\n{total:.1f}", fontsize=7)
    a1.text(LIMIT + 0.5, len(shown) - 1.5, "limit", color="r", fontsize=7)
    a1.text(TARGET - 5.5, len(shown) - 1.5, "target", color="g", fontsize=7)
    a1.set_xlim(-160, -100)
    a1.set_xlabel("L(1 MHz) (dBc/Hz)")
    a1.tick_params(axis="y", labelsize=7)
    a1.set_title("sources at 1 MHz (blue ISF, orange FM)", fontsize=9)
    a1.grid(alpha=0.3, axis="x")

    # SPECTRUM
    f = np.logspace(3, 8, 200)
    a2.semilogx(f, pnoise.spectrum({"pn_1mhz_dbc": total, "flicker_corner_hz": corner}, f),
                color="k", lw=2)
    a2.plot([1e6], [LIMIT], "rv", ms=7, label="limit at 1 MHz")
    a2.plot([1e6], [TARGET], "g^", ms=7, label="design target")
    a2.axvline(corner, color="gray", lw=0.8, ls=":")
    a2.text(corner * 1.2, -60, f"1/f$^3$ corner {corner / 1e3:.1f} kHz", fontsize=7)
    a2.set_xlabel("offset (Hz)")
    a2.set_ylabel("L(f) (dBc/Hz)")
    a2.set_ylim(-150, -30)
    a2.grid(alpha=0.3, which="both")
    a2.legend(fontsize=7)
    a2.set_title("estimate, 1/f$^2$ with the 1/f$^3$ corner", fontsize=9)

    # ISF
    x = np.linspace(0, 2 * math.pi, 361)
    for port, color in (("tank", "tab:blue"), ("gate", "tab:orange")):
        p, g = np.array(sorted(isf[port])).T
        half = span[port] < 1
        a3.plot(np.degrees(x), pnoise.periodic_interp(p, g, x, half=half), color=color,
                lw=1, label=port + (" (half a period kicked)" if half else ""))
        a3.plot(np.degrees(p), g, "o", color=color, ms=3)
    a3.axhline(0, color="k", lw=0.5)
    a3.set_xlabel("phase after the rising zero crossing (deg)")
    a3.set_ylabel("ISF (on the tank's q_max)")
    a3.set_xlim(0, 360)
    a3.grid(alpha=0.3)
    a3.legend(fontsize=7)
    a3.set_title("impulse sensitivity, charge kicks", fontsize=9)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"wrote {OUT} from {path}")


if __name__ == "__main__":
    main()
