# VCO: drain to substrate above 1.89 V at ff 125 C (open)

**Seen.** The vco bench, every terminal pair of the core devices, varactors
and bank switches, largest over the cycle:

| point | in operation | through the start-up | pair |
|---|---|---|---|
| ff 125 C | 1.90 V | 2.03 V | drain (outp, outn) to vss |
| ff 27 C | 1.82 V | 1.87 V | the same |
| ff -40 C | 1.76 V | 1.85 V | the same |

The bank switch's gate to its node reaches 1.891-1.894 V at start-up at ff,
which is the supply (1.89 V) with the node's ripple.

**Cause.** L1's tap comes from a native follower, which sits highest at ff
hot and light load; at start-up (class B, tap current from the mirror) it
carries less current than in operation, so the drains start higher.

**Attempts.** 1: rail from 0.72 to 0.68 vdd and the tap's bleed from 60 to
120 uA (`signoff sim ... vco --corner ff --at temp=125`): 1.92 to 1.90 V in
operation, 2.08 to 2.03 V at start-up. Next: a rail that tracks the
follower's load (a larger bleed while class B) or 0.65 vdd with the class-C
headroom rechecked at ss.
