# VCO: drift over temperature at fixed code and vctrl (open)

**Seen.** The vco bench at the code nearest 4.00 GHz, vmid, simulated at
-40, 27 and 125 C inside each point's run (`signoff sim signoff/olas.toml
vco --corner C`): 49-57 MHz at the 9 points against the 40 MHz budget. The
frequency rises with temperature (tt: 3990, 4022, 4069 MHz).

**Cause.** The pfet varactors' C-V moves toward lower capacitance as they
warm, and the core's and the bank's junctions add to it; the ratiometric
taps do not move.

**Attempts.**

| # | what | run | drift |
|---|---|---|---|
| 1 | ratiometric ladder, one material | `signoff sim ... vco --corner tt --at temp=27` | 80 MHz |
| 2 | ladder of xhigh poly (-1.5e-3/K) over ndiff (+1.4e-3/K), taps near vmid +1.1 mV/K | the same at tt 27 C; then the 9 points | 56 MHz; 49-57 MHz |

Resistor temperature coefficients cannot give the taps more than about
1.3 mV/K, and the varactor groups near vmid move the frequency by about
80 MHz/V, so the ladder alone will not reach 40 MHz. Next: a fifth, small
varactor pair on a CTAT bias (a diode-connected device) trimmed against the
rest, or the bank's switch-node levels made temperature dependent.
