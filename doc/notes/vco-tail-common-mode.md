# VCO: the tail saw 17 Ohm at 2f0

**Seen.** `signoff sim signoff/olas.toml vco --corner tt --at temp=27`
(bench's ac run, en low): 17.3 Ohm at f0 and 17.1 Ohm at 2f0; the tail's
impedance peaked near 6 GHz and dipped near 7.6-8 GHz whatever CH or L4 was
(ac decks by hand, CH 2-25 um, L4 0.25-1.5 nH).

**Cause.** The tail reaches the gate coil's common mode through the core's
gate-source capacitance, and L3's tap was decoupled right at the devices, so
that path is a series resonance to ground near 2f0. L1's common mode (its
halves coupled at 0.35) resonated near 1.45 f0 and set the 6 GHz peak
through k14.

**Fix.** L3's tap reaches its decoupling through Rtap (100 Ohm poly), and
L1's halves couple at 0.6, as a two-turn symmetric coil does, which puts L1's
common mode near 2f0. The same run then gave 14.7 Ohm at f0 and 147 Ohm at
2f0; over the 9 points 118-164 Ohm at 2f0 against 14-16 Ohm at f0.
