# VCO: drift over temperature at fixed code and vctrl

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
80 MHz/V, so the ladder alone will not reach 40 MHz.

**Attempt 3, adopted.** A development deck at tt (code 6, vmid, class C,
30 ns settled runs at each temperature) split the drift: 83 MHz with the
taps held at their 27 C values, 60 MHz with the ladder of attempt 2, so the
varactors' C-V moves down in vctrl by about 2 mV/K and the taps followed it
by a quarter. A small varactor pair on a CTAT bias was rejected on paper:
to cancel the drift its sensitivity to its own bias would be near Kvco, so
its gate resistor's noise would cost more than the whole phase-noise
margin. The ladder now hangs from vpt, the source of a pfet_01v8 diode one
threshold under vdd; the threshold falls with temperature, so every tap
rises by its distance from vdd. With ndiff under the diode and in the
segment from vb2 to vb1 (xhigh poly elsewhere) the taps move 1.4, 1.3,
0.9 and 0.4 mV/K (vb1 to vb4).

| step | drift, development deck at tt | vco bench (`signoff sim signoff/olas.toml vco --corner C --at temp=T`) |
|---|---|---|
| pfet diode, xhigh under it | 40.4 MHz | - |
| ndiff under the diode | 34.0 MHz | tt 27 C 26.8, ss 125 C 30.0, ff -40 C 24.1 MHz |

The 9-point figures of the final design are in the VCO document.
