# VCO: phase noise 6.9 dB over its design target at ss (open)

**Seen.** `signoff sim signoff/olas.toml pn --corner ss` (schematic, ss
1.71 V 125 °C, coil Q 10, code 4, vctrl 0.883 V, 4000.1 MHz): −107.1 dBc/Hz
at 1 MHz. The row's limit (−106) holds by 1.1 dB, and the design target
(−114) is missed by 6.9 dB. The FM terms give −108.3 dBc/Hz together
(varactor group 3 alone −111.6, the core current −118.7) and the
cyclostationary sources −113.5 (M1/M2 −117.2, coil −119.8, M3/M4 −120.6).
An earlier run with vctrl fed through the loop filter gave −106.7 dBc/Hz
(the core current's FM term then included the filter's share).

**Cause.** The varactor bias network is unfiltered at 1 MHz, as the design
review's R-4 found: the ladder's taps have 0.5 pF (its resistors give 67 %
of the FM part) and the 20 kΩ gate resistors pass their own noise to the
varactor gates (26 %). The mirror's gate filter (5 kΩ, 10 MHz) passes the
bias's noise into the core current. The amplitude at ss (0.53 V, under the
0.7 V minimum) sets the white part.

**Fix (not done here, the VCO is redesigned elsewhere).** At least 30 pF on
each tap, lower or bypassed gate resistors, a mirror-gate corner near
100 kHz, and the amplitude loop that brings ss to 0.7 V or more (each dB of
amplitude is a dB of phase noise). The phase-noise document gives the
numbers. The pn bench prints every source, so the next VCO is judged on
the same terms.
