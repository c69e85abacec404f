# Loop: the whole loop from the preset settles 4.6 ps from run 0's offset

**Seen.** loop_full bench at tt (`signoff sim signoff/olas.toml loop_full
--corner tt` at 2b079a8): the whole transistor loop closed from the
logic's preset with 0.25 rad followed the model to within 25 ps, entered
the 5 ps band at cycle 220, then passed run 0's static offset (+0.74 ps) at
cycle 263 and was still rising at cycle 353, at +3.9 ps (+3.2 ps from run
0's). Its own final estimate is +5.32 ps. The model, at the same start,
ends 0.7 ps from its own static offset.

**Cause.** Partly traced. Run 0 holds C1 at the fit's lock point, 0.797 V,
while the whole deck locks with C1 at 0.860 V. Run 0 at 0.8599 V reads
+1.96 ps, so 1.2 ps of the gap is run 0's vctrl (the whole deck's tuning
against the VCO bench's, the design review, R-26). The other 3.4 ps, about
0.5 fC a cycle of extra down charge in the closed loop, is not explained
by the checks below. The vctrl node carries the VCO's kickback at 8 GHz
and 16 GHz (13 mV peak to peak, 4.4 mV rms in the hold state, none in run
0), phase-locked to fb and so to the pump's switching instants. An 8 GHz
sine of about that size on run 0's vctrl, locked to its fb clock, moves run
0's offset by −0.9 to +1.2 ps with its phase, so it explains at most about
a third of the gap.

The bench's own final estimate takes the slowest mode from the model (54.6
cycles). A free fit of a constant and one exponential to the run's offsets
gives 4.77 ps with 68 cycles from cycle 200 on and 5.80 ps with 95 cycles
from cycle 250 on, so the tail is slower than the model's (R·C1 alone is
65 cycles, and the whole deck's Kvco is higher than the fit's, the design
review, R-26) and the settled offset lies near +4.8 to +5.8 ps.

**Checks** (tt, the run's own corner files, by hand):

| check | result |
|---|---|
| run 0 with C1 at 0.8599 V | +1.96 ps (+0.74 ps at 0.797 V in the bench) |
| op of the whole deck, hold and en_cp low, vctrl and C1 forced to 0.86 V | 0.17 pA out of vctrl, 0.08 pA out of C1 |
| C1's discharge against the current through R, 2.4 to 2.9 µs of the run | 35.2 and 35.4 nA: no leak at C1 |
| the pump's enable deck with hold falling, out at 0.86 V, 3 µs (Gear) | up and down currents within 0.01 % of their op values from 1.5 µs on; 0.1 % high at 0.3 to 0.5 µs |
| run 0 with C1 at 0.8599 V and an 8 GHz sine of 0.177 V through 20 fF on vctrl (about 6 mV there), locked to the fb clock at 0, 90, 180 and 270° | +1.82, +3.16, +2.46, +1.02 ps |

**Fix.** None yet. The bench judges the run against run 0 as the loop bench
judges run T, and prints the run's own final estimate beside it. Still to
try: run 0 at the whole deck's lock point with the kickback taken from the
whole deck (both harmonics, at the phase the divider puts fb), and a longer
run to see where the loop comes to rest.
