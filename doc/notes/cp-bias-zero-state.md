# cp: cascode bias with a zero-current state

**Seen.** First pump netlist, a DC deck of the pump alone at tt (levels on the
switch rails, out swept 0.3–1.5 V): with dn on, the operating point had the dn
side's nodes nd and ns at 0 V and no current in the sink, and the gmin
stepping failed; another start gave 162 µA for a 140 µA code.

**Cause.** The nfet cascode bias vbnc was made by a pfet mirrored from vbp, and
vbp came from a branch whose nfet cascode has its gate on vbnc. vbnc = 0 turns
that cascode off, so vbp sits at vdd and the pfet that makes vbnc is off: a
second, zero-current solution of the bias loop.

**Fix.** Both cascode biases now take their 5 µA from iref through plain mirrors
(an nfet on iref into a pfet diode for vbnc, an nfet on iref for vbpc); no bias
branch depends on another cascode bias. The same deck and the pfd_cp bench start
in the working state at tt, ss and ff (iref pin 0.70, 0.68, 0.72 V).
