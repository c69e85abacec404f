# VCO: drain to substrate above 1.89 V at ff 125 C

**Seen.** The vco bench, every terminal pair of the core devices, varactors
and bank switches, largest over the cycle:

| point | in operation | through the start-up | pair |
|---|---|---|---|
| ff 125 C | 1.90 V | 2.03 V | drain (outp, outn) to vss |
| ff 27 C | 1.82 V | 1.87 V | the same |
| ff -40 C | 1.76 V | 1.85 V | the same |

The bank switch's gate to its node reaches 1.891-1.894 V at start-up at ff,
which is the supply (1.89 V) with the node's ripple.

**Cause.** L1's tap (vct) sat far above its 0.68 vdd at ff 125 C: a start-up
deck by hand showed 1.54 V in operation. Two faults of the rail's replica
made it (vco-rail-replica-triode): the native replica ran in triode, and
the replica's current came from a 0.5 um mirror whose drain stands 0.26 V
higher at ff 125 C than at tt.

**Attempts.**

| # | what | run | in operation | start-up |
|---|---|---|---|---|
| 1 | rail 0.72 to 0.68 vdd, tap bleed 60 to 120 uA | `signoff sim signoff/olas.toml vco --corner ff --at temp=125` | 1.90 V | 2.03 V |
| 2 | replica saturated (drain 0.15 V over its gate), current limit on the tail source | the same | 1.84 V | 1.88 V |
| 3 | replica's mirror 2 um long, so vct tracks vdd (DC 1.19 V at ff 125 C against 1.34 V) | the same | 1.76 V | 1.76 V |

Attempt 3 meets the rating with the swing target raised to about 0.95 V
differential peak at ff. The switch pairs read 1.80 V at start-up in the
same run, since the bank's levels were changed (vco-code-step-settling).
The 9-point and crossing figures are in the VCO documents.
