# pn: the kicks left a 52° gap in the tank ISF

**Seen.** `signoff sim signoff/olas.toml pn --corner ss`: the 24 tank kicks,
scheduled 15° apart, landed 13.4° apart and covered 308° of the period.
The run without kicks drifted from 4000.9 to 3997.7 MHz over its 95 ns.

**Cause.** The run starts from the settled node values by .ic, but two
charges are not in a node voltage. The varactors' mean charge changes as
soon as the tank swings, and through the loop filter on vctrl (9.6 kΩ and
1.5 pF) vctrl first rose 7 mV and then relaxed over about 35 ns, about
2 MHz at 330 MHz/V. The L3 tap (vintd) and vtail were left out of the .ic
with the coil nodes and came up from their operating point.

**Fix.** vctrl is held by a source, as the loop holds it (its noise belongs
to the loop model), and only the nodes joined by a coil alone to a source
or a held node (the tank, the gate coil, the tail) are left out of the
.ic. The same start then drifts 0.13 MHz in 35 ns. The settle run at full
effort also moved to 50 steps a cycle.
