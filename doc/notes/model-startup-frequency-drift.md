# Start-up: the VCO's frequency settles for most of a microsecond

**Seen.** Start-up deck of the model bench at tt 27 C (code 8, vctrl held
at vmid, en_vco at 1 ns, class C after VCO_WAIT), 10 ns frequency bins
against the same VCO settled from its operating point, 12.5 ps steps: the
VCO oscillates 75 ns after en_vco, 110 MHz below its settled frequency; it is still
60 MHz low at the class-C step (257 ns), 45 MHz low when the first count
window opens (321 ns) and 32 MHz low 60 ns later, falling with a time
constant of about 200 ns. The first window's count comes out 0.26 count
low (budget 0.5 count, design review DR-8); it settles within 0.1 % at
about 830 ns. Over the nine points of the model bench the error runs from
−0.14 (ff) to −0.33 count (ss 27 C) and the settling from 640 to 940 ns.

**Cause.** The tank's swing reaches the varactor gates through their
coupling capacitors, and the pfet varactors' C-V curve rectifies it. The
DC current that results flows through the 20 kOhm gate resistors into the
bias ladder taps, whose 0.5 pF caps and ~25 kOhm Thevenin resistance (plus
the gates' own 1.6 pF) settle over hundreds of ns. The ladder starts from
vdd while en is low.

**Measurement.** A cheaper deck that held the tank balanced (no kick)
through class B and kicked it 40 ns before the class step gave 1.34 counts
of error and 160 MHz of offset at the window: without the swing the ladder
settles to another point, so the deck runs the oscillating VCO from en on.
The run ends 40 ns after the window opens; the rest of the window's count
comes from an exponential fitted from 30 ns after the class step on, about
80 % of the error (printed as first_window_tail_share). Ending 60 ns after
the window and fitting its last four bins gave −0.248 where this gives
−0.235 (tt −40 C). At 20 ps steps (12.5 a cycle) the count error was
−0.264 against −0.270 at 12.5 ps (tt 27 C) and −0.164 against −0.140
(ff 27 C); 25 ps gave −0.255 at ff 27 C, so 20 ps is the coarsest step
used.

**Fix.** Not in the model's files: the VCO's bias ladder (its precharge
and its taps' capacitors) is the VCO's. The design review's R-4 asks for
30 pF on each tap, which at the same resistance would make this settling
about 20 times slower; the taps then need a fast precharge at en. The
model bench prints first_window_count_err and vco_settled_ns at every
point so that the change can be judged.
