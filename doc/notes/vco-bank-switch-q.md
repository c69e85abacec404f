# VCO: amplitude collapsed toward the low codes (bank switch Q)

**Seen.** Development deck, tt, vctrl 0.9 V, vint 1.1 V: amplitude 1.67 V at
code 0, 0.46 V at code 8, 0.28 V at code 12, and code 15 did not start
(kick decayed from 0.19 V to zero within 10 ns).

**Cause.** The bank's switch nodes sat at vdd/2 in both states, so an "on"
switch had Vgs = vdd/2 with its source 0.9 V above the body: body effect put
Vt near 0.65 V and the overdrive near 0.25 V. The 16 um LSB switch was
~150 Ohm, a bank Q near 6 at 4 GHz, and each added bit loaded the tank more.

**Fix.** Each bit's switch nodes are biased from a small inverter supplied
from the ladder: vh (vdd/2) when the bit is off (the stress case), vlo
(0.1 vdd) when it is on, so an on switch sees Vgs = 0.9 vdd with little body
effect (~25 Ohm a LSB, Q ~ 25). Code 8 then gave 1.0 V and code 15 0.74 V
in the same deck; no DC current flows in either state.
