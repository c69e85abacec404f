# Blocks and whole deck: the VCO points read before the VCO settled

**Seen.** In the clean-clone CI run of 519c35b at tt, the loop bench's
blocks put 4.00 GHz at vctrl 0.797 V with Kvco 326.4 MHz/V, while the
whole transistor deck needed 0.864 V and read 335.6 MHz/V; the model
bench read 316.6 MHz/V (the design review, R-26). The frequency gap is
0.55 %.

**Cause.** Two errors, found with hand-run decks built by the benches' own
functions (schematic, tt 27 °C, code 5, vctrl held at 0.797 V):

| deck | frequency (MHz) |
|---|---|
| whole deck, open loop from its operating point, 10 ps steps, 70 to 80 ns | 3979.2 |
| the same at 5 ps | 3989.3 |
| the same at 5 ps with vctrl held by a source | 3990.0 |
| blocks' VCO deck (divider as transistors, buffer as 8 fF) from its operating point, 5 ps, 70 to 80 ns | 3988.6 |
| blocks' VCO deck kicked from its own settled state, read 0.3 to 2.8 ns | 3999.3 |
| the same, 30 to 40 ns | 3989.9 |
| kicked from the code table's state (code 8 at vmid), 0.3 to 2.8 ns | 3998.2 |

- The VCO points were read 0.3 to 2.8 ns after the kick. The kick leaves
  about 15 % more swing than the settled 0.95 V, and the frequency
  settles 9.4 MHz (0.24 %) lower within 30 ns. The loads (the buffer as
  a capacitor, vctrl as a source) move it by 1.4 MHz at most.
- The whole deck runs at 10 ps, which reads 10.1 MHz (0.25 %) below 5 ps.
  The blocks ran at 5 ps.

The two add to the 0.55 % gap.

**Fix.**

- The VCO points read from 20 to 30 ns after the kick, and a read whose
  halves differ by more than 2 MHz fails. The code table keeps its short
  read, which is about 0.25 % high at tt.
- The loop bench's preset takes its VCO points at run T's 10 ps step, so
  that blocks and whole deck differ by the circuit alone. The model bench
  stays at 5 ps.
- The seed runs' second point lies at least 50 mV from the first instead
  of 20 mV. Their windows still creep by about 0.5 MHz over 50 to 80 ns,
  and 0.3 MHz over 20 mV is 4 % of Kvco.
- The loop bench prints the whole deck's frequency at the blocks' lock
  vctrl against 4.00 GHz (`f_gap_whole_pct`) and the whole deck's Kvco
  against the blocks' fit over the same two vctrl (`kvco_gap_whole_pct`).

Runs of the loop bench's preset and seed functions alone (schematic, the
corner's own temperature, this branch):

| corner | code | vctrl for 4.00 GHz, blocks (V) | whole deck there (MHz) | f gap (%) | Kvco blocks / whole (MHz/V) | Kvco gap (%) |
|---|---|---|---|---|---|---|
| tt 27 °C | 5 | 0.864 | 4001.92 | +0.048 | 326.3 / 341.2 | +4.6 |
| ss 125 °C | 3 | 0.759 | 3999.77 | −0.006 | 372.0 / 386.3 | +3.8 |
| ff −40 °C | 7 | 0.869 | 4001.94 | +0.048 | 275.2 / 284.8 | +3.5 |

Both gaps are within the 0.1 % and 5 % set for them at the three
corners. The whole deck's Kvco still reads 3.5 to 4.6 % above the
blocks'. It is not the blocks' read: kicked from the preset's state at
tt and read at 10 ps, the blocks' VCO gave 328.5 MHz/V between 0.814 and
0.864 V over 20 to 30 ns and 327.2 MHz/V over 50 to 80 ns, where the
whole deck gave 341.2. It is vctrl's node. The whole deck with vctrl held by a source at the
same two points (tt, 10 ps, 50 to 80 ns) gave 330.0 MHz/V, within 1 % of
the blocks. Left floating on the filter, as in the loop, vctrl carries
13 mV of ripple at the tank's frequencies, and its mean sits 0.4 to
1.2 mV from the preset in both runs alike, so the mean does not explain
the 3 %. The loop's own Kvco is therefore the whole deck's, about 3.5 %
above what the blocks give the model. Driving the VCO points' vctrl
through the filter cell would take this in, but C(vctrl) is read from the
same source's charge over 10 ns, which the filter's R would then spread
over about 15 ns, so it was left for a later change.

**Attempts.**

1. The blocks at 5 ps against the whole deck at 10 ps: with the settled
   read in place they would still sit 0.25 % apart (the runs at 0.797 V
   above), the integrator's gap rather than the circuit's, so the loop
   bench's points take 10 ps instead.
2. The whole deck's Kvco over the 20 mV secant: 344.1 against
   328.8 MHz/V, 4.7 % at tt. Replaced by the 50 mV secant (4.6 %), whose
   figure no longer hangs on 0.3 MHz.
