# VCO: current at ss and swing at the band's ends

**Seen.** The vco bench, settled runs at the 4.00 GHz code (vmid) and at
both ends of the band (code 0 at vdd - 0.4 V, code 15 at 0.4 V):

| point | core mA at 4.00 GHz | most core mA at a band end | least swing |
|---|---|---|---|
| ss 125 C | 4.69 | 7.87 (code 15) | 0.82 V |
| ss -40 C | 3.58 | 6.22 | 0.69 V (code 15) |
| ff 125 C | 3.32 | 4.42 | 0.65 V (code 0) |

The budgets are about 4.5 mA at ss for 0.7 V and 0.7-1.3 V everywhere in
the window.

**Cause.** Three things. The settled runs were 22 ns from a DC operating
point, where L3's tap stood 0.1-0.2 V high and took 100-200 ns to come
down (vco-bench-gate-regulator-state), so the ss figures were read with
the core biased harder than it is. L1's tap sat 0.25 V high at ff 125 C
(vco-rail-replica-triode), which left little room for swing under the
rating, and the detector's target (0.8 V at tt) left the band's ends at
ss and ff under 0.7 V. Code 15 at 0.4 V is the tank's lossiest state
(every bank switch on, the varactors in accumulation), about 0.12 V/mA at
ss 125 C against 0.19 V/mA at the lock.

**Attempts.**

| # | what | run | result |
|---|---|---|---|
| 1 | wider core (96 um) and tail source | development deck at ss, code 15, 0.4 V | no gain |
| 2 | M3/M4 at 16 um | the same | no gain |
| 3 | settled runs 100 ns from the start-up's settled state; rail replica fixed; current limit on the tail source at 10 mA; detector target 0.95 V at tt (Rdl 8.8 um) | `signoff sim signoff/olas.toml vco --corner ss --at temp=125` | 4.44 mA at the lock, 0.701 V at code 15, 0.4 V |

With attempt 3 the ss 125 C lock holds 0.85 V on 4.44 mA and the band's
ends keep 0.70 V. The price is power at tt: 4.74 mA in the core and
5.17 mA for the whole VCO at 27 C (9.3 mW, against 7.5 + 0.5 mW in the
power budget), because the detector's target is the same
single-ended peak everywhere and tt and ff settle higher (0.97 V) than ss.
The 9-point figures are in the VCO document.
