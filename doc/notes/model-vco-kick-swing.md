# Blocks: the VCO read at twice its swing

**Seen.** The blocks' code table and VCO points read the VCO low. At tt
27 °C the table put code 0 at vmid at 4356.7 MHz against the vco bench's
4446.0, chose code 4 for 4.00 GHz where the vco bench chose 6, and gave a
Kvco of 215 / 226 MHz/V at the lock points against the vco bench's 291 /
325. At ff −40 °C the lock points gave 174 / 189 MHz/V against the vco
bench's 267 / 294 and the whole loop deck's 282 to 308 (see the note on run
B's step gap at ff). The blocks' figures are from the model bench of the
sign-off rehearsal, the vco bench's from `signoff sim signoff/olas.toml vco
--corner C --at temp=T` on the same cells.

**Cause.** Each run started from its DC point with a 0.5 pC kick into one
side of the tank and read the frequency 2.5 to 5 ns later. At the DC point
the amplitude loop sees no swing, so Mt's gate sits high (vt 0.88 V against
0.72 V settled at tt, code 6), and the kick and the open loop leave 1.6 to
2.5 V differential peak in the reading window against 0.9 to 1.0 V
settled. A run of 150 ns at tt code 6, vmid, showed the swing fall to its
settled value in about 20 ns, and L3's tap regulator (gbias) settle in
about 65 ns. The varactors, driven twice as far, average their C(V) over a
wider span, so the frequency falls (28 MHz at code 6, 90 MHz at code 0)
and Kvco falls by a third. The varactor ladder's taps moved by under 3 mV,
so the filtered bias network was not the cause.

**Fix.** Every deck first runs the VCO for 80 ns at 12.5 ps steps from its
DC point (the code table at code 8 and vmid; the loop bench's points at
their own code and the middle of their vctrl span, while the model bench's
lock points take the code table's state) and reads the loops' state at its end
(vt, gbias, gg and tr). Every later run takes that state through `.ic`,
gets a differential kick sized as in the vco bench (0.53 pC at 4 GHz,
scaled as f^4.3 by the neighbouring code's frequency) and is read from 0.3
to 2.8 ns. The settling run must show its frequency bins within 1 MHz of
its fit over its last 20 ns, or the deck fails.

Each figure below is from a hand run of `blocks.code_table` or
`blocks.vco_points` on the corner's header and cells from the sign-off
rehearsal (unchanged cells), against the vco bench's table and Kvco at the
same point.

| point | figure | before | after | vco bench |
|---|---|---|---|---|
| tt 27 °C | code 0 / 6 / 15 at vmid (MHz) | 4356.7 / 3923.1 / 3452.0 | 4435.4 / 3961.2 / 3461.5 | 4446.0 / 3964.6 / 3462.8 |
| tt 27 °C | Kvco, code 6 at 1.009 V (MHz/V) | 226 (code 4) | 328.3 | 325.0 |
| tt 27 °C | Kvco, code 8 at 0.910 V (MHz/V) | 215 (code 7) | 294.9 | 291.4 |
| ss 125 °C | code 0 / 4 / 15 at vmid (MHz) | 4272.9 / 3960.6 / 3328.9 | 4320.7 / 3982.4 / 3332.3 | 4329.1 / 3984.5 / 3332.2 |
| ss 125 °C | Kvco, code 4 at 0.902 V (MHz/V) | 297 (code 3) | 358.1 | 335.3 |
| ss 125 °C | Kvco, code 6 at 0.870 V (MHz/V) | 288 (code 5) | 324.8 | 309.1 |
| ff −40 °C | code 0 / 8 / 15 at vmid (MHz) | 4476.4 / 3948.2 / 3608.9 | 4561.3 / 3978.5 / 3613.4 | 4572.1 / 3983.7 / 3616.3 |
| ff −40 °C | Kvco, code 8 at 0.999 V (MHz/V) | 189 (code 7) | 294.6 | 294.0 |
| ff −40 °C | Kvco, code 11 at 1.046 V (MHz/V) | 174 (code 10) | 264.6 | 267.1 |

Every code of the three tables is within 0.3 % of the vco bench (the
blocks' tank carries the buffer's input as capacitance, the vco bench the
buffer on the ADC's load). At ss 125 °C Kvco is 5 to 7 % over the vco
bench's. The vco bench fits a quadratic through points 0.2 V apart, and
there f(vctrl) bends (code 4 rises 361 MHz/V below 0.95 V and 313 MHz/V
above). The blocks' points at code 4 from 0.655 to 1.055 V gave secants of
361, 361, 348 and 313 MHz/V, and the vco bench's quadratic through the
blocks' own points at 0.655, 0.855 and 1.055 V gives 340 MHz/V at 0.902 V,
1.5 % over the vco bench's. The difference is the span of the fit, and the
loop needs the local slope.

The same points at ff −40 °C, code 7, against the whole loop deck's
open-loop runs:

| vctrl | blocks (MHz) | whole deck (MHz) |
|---|---|---|
| 0.794 V | 3999.51 | 3990.08 |
| 0.854 V | 4015.79 | 4006.97 |
| 0.884 V | 4024.30 | 4015.86 |
| 0.944 V | 4041.89 | 4034.36 |

The secants are 271, 284 and 293 MHz/V against the whole deck's 282, 296
and 308, 4 to 5 % low.

| attempt | change | result |
|---|---|---|
| 1 | settling run and `.ic` of the loops' state, bits set with `alter` before `reset` | every code read as code 0, because `reset` drops an `alter` |
| 2 | `alter` after `reset`, frequency in the deck over 8 cycles | the run failed at code 14 (8 rising edges do not fit in 2.5 ns below 3.6 GHz) |
| 3 | 6 cycles in the deck, 7 or more in the waveform fit | the tables and Kvco above |

The whole model bench at tt 27 °C with this fix (`signoff sim
signoff/olas.toml model --corner tt --at temp=27` at 6668602) chose codes
7 / 5 (the vco bench chose 8 / 6, and code 5 lies 31.6 MHz above 4.00 GHz
against code 6's 38.8 MHz below) and read Kvco 274.0 / 322.0 MHz/V at
0.713 / 0.799 V, against 214.9 / 225.9 MHz/V before. Bandwidth rose from
2.04 / 2.15 to 2.66 / 3.17 MHz and peaking fell from 1.29 / 1.26 to
1.10 / 0.98 dB.

CPU of the code table on this machine: 62 s at tt 27 °C, 76 s at ss
125 °C and 106 s at ff −40 °C (hand runs, two at a time), against 95, 72
and 121 s in the rehearsal. One VCO point with its settling run took
about 68 s at tt 27 °C.
