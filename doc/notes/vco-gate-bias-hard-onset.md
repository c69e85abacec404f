# VCO: the gate-biased core with a grounded tail has no stable class C

**Seen.** Development decks at code 8, vctrl vmid, with the tail through L4
to ground and L3's tap driven as a voltage (development decks with an ideal tap
source, run by hand):

| core | tail | what the swing did as the tap was lowered |
|---|---|---|
| 24/16 um | grounded | 1.27 V at 0.75 V, 0.36 V at 0.68 V, dead at 0.67 V (tt) |
| 96/64 um | grounded | 2.26 V at 0.7 V (drains in triode), dead below 0.5 V |
| 48/32 um | 45-60 Ohm to ground | smooth at tt, but at ff code 0, vctrl 1.49 V it relaxed between dead and 1.9-2.0 V with a 100 ns period |

M1's conduction stayed between 50 and 60 % of the cycle whatever the tap
level, and at ss, code 15, vctrl 0.4 V the core reached only 0.58 V with
5 mA.

**Cause.** With the gates held at a voltage the large-signal gm rises with
the swing once the bias is below threshold, so the class-C equilibrium is
unstable: the swing either collapses or grows until the drains leave
saturation. A tail resistor only moves that edge; where the tank's loss is
lowest (top of the band, ff) the loop had to bias below threshold and the
core became a hard oscillator. The 2f0 tank at the tail also blocks the
second harmonic that narrow pulses need.

**Fix.** The core takes its current from a source under the tail tank (Mt
at tr, decoupled by Ct), set by the amplitude loop, and L3's tap is held at
a class level, 1.3 times the bias's vint. The swing is then a monotonic
function of the tail current at every corner (R-1), the tail keeps its 2f0
impedance (R-3), and the class step moves the gate bias against the drains.
The class-B and class-C conduction angles still differ little (see
vco-class-bc-difference).
