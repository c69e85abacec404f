# VCO: phase noise at ss over its design target (open)

**Seen.** `signoff sim signoff/olas.toml pn --corner ss` (schematic, ss
1.71 V 125 C, coil Q 10), the row vco_phase_noise (-106 dBc/Hz) and the
VCO's design target (-114 dBc/Hz):

| design | run | code, vctrl | swing | L(1 MHz) | FM part | largest sources |
|---|---|---|---|---|---|---|
| first landing | note pn-vco-over-target | 4, 0.883 V | 0.53 V | -107.1 | -108.3 | var3 FM -111.6 |
| first round's level, this round's bench loads | pn bench, first run of this round | 4, 0.828 V | 0.81 V | -111.6 | -114.5 | M1/M2 -118.6, core current FM -118.6 |
| regulator state, rail, current limit, taps on a pfet diode | the same bench, second run | 3, 0.750 V | 0.87 V | -112.6 | -115.8 | M1/M2 -119.3, var2 FM -121.6 |
| varactor gate resistors 8 to 4 kOhm | the same bench, third run | 3, 0.745 V | 0.86 V | -113.3 | -118.1 | M1/M2 -119.1, coil -121.0 |
| class-C level 0.80 to 0.85 V, not landed | `signoff sim signoff/olas.toml pn --corner ss` | 3, 0.762 V | 0.86 V | -111.6 | -114.0 | tail FM -116.2, M1/M2 -119.1, coil -120.6 |

**Cause.** What is left is mostly the tank's own: the coil's resistors
alone give -121.0 dBc/Hz at 0.86 V, and the core devices at the carrier
add -119.1 (M1/M2) and -121.7 (M3/M4). The cyclostationary part comes to
about -115.5 dBc/Hz, so even without any FM term the figure would miss
-114 by little. The varactor groups near the lock (var2, var3, 52-62
MHz/V a node) are the largest FM terms, from their gate resistors.

**Attempts.** The three rows after the first landing. Each dB of swing at
ss is about a dB of the cyclostationary part, but the swing at ss already
costs 4.4 mA and sets the tt power over its budget
(vco-current-and-swing-at-band-ends). A lower gate resistance loads the
tank further (4 kOhm by an estimated 5 % of its loss). Best figure: -113.3 dBc/Hz,
the row's limit held by 7.3 dB.

The class-C level of 0.85 V (for the band's end at ss 125 C) was run once
and not landed: with the tail source out of triode its noise moves the
frequency by 1.51 MHz/mA, and the tail's FM term rises to -116.2 dBc/Hz
(note vco-current-and-swing-at-band-ends).

