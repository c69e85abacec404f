# VCO: current at ss and swing at the band's ends (open)

**Seen.** The vco bench, settled runs at the 4.00 GHz code (vmid) and at
both ends of the band (code 0 at vdd - 0.4 V, code 15 at 0.4 V):

| point | core mA at 4.00 GHz | most core mA at a band end | least swing |
|---|---|---|---|
| ss 125 C | 4.69 | 7.87 (code 15) | 0.82 V |
| ss -40 C | 3.58 | 6.22 | 0.69 V (code 15) |
| ff 125 C | 3.32 | 4.42 | 0.65 V (code 0) |

The budgets are about 4.5 mA at ss for 0.7 V and 0.7-1.3 V everywhere in
the window.

**Cause.** Code 15 at 0.4 V puts every bank switch and the varactors' most
lossy state on the tank, and at ss 125 C the tail's headroom under a
1.13-1.18 V rail pushes the drains toward triode, so the swing per mA falls
to about 0.12 V/mA there. At ff 125 C the detector's target falls with the
followers' threshold, so the loop settles low.

**Attempts.** 1: wider core (96 um) and a wider tail source: no gain at ss
(development deck at ss, code 15, 0.4 V). 2: M3/M4 at 16 um: no gain. Open.
