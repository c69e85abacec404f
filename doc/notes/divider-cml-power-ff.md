# Divider: CML divide-by-2 over 3 mW at ff (not mended)

**Seen.** `signoff sim signoff/olas.toml divider --corner ff` (1.89 V,
−40 °C, low resistors), cells of commit 6c8dd08: cml_mw 3.17 at 4.0 and
4.6 GHz against the 3 mW budget at every point. The same bench gives 2.53 mW
at tt and 2.02 mW at ss. At the four crossings it runs 2.05–2.53 mW
(`signoff sim benches/crossings.toml divider --corner X`).

**Cause.** icml comes from the V/R reference, so it goes as vdd/R (R-7): the
bench reads 62.1 µA at ff against 51.5 µA at tt. The latches' tails mirror it
14 times, and the supply is 5 % higher, so the CML power goes about as
vdd²/R, 1.25× of tt in this run. The 2.3–2.6 mW of the note on regeneration
at 125 °C were taken with an ideal 50 µA into ibias.

**Attempt.** The tt power must be at most 2.4 mW to hold 3 mW at ff. A
tail of 13 units a latch with loads of about 1.0 kΩ keeps the swing and
gives about 2.35 mW at tt and 2.95 mW at ff, which leaves too little margin;
12 units with about 1.1 kΩ give about 2.2 and 2.75 mW. Either must be checked
again for regeneration at 125 °C with low resistors and for 4.6 GHz at ss
with 0.3 V differential peak, the two cases that set the present sizes.

We took 12 units with res_high_po_2p85 at l = 7 (~1.1 kOhm). The
cross-coupled pairs keep 10 um, so gm·R rises a little as the current
falls. The CML stage of the delay grew from 40 to 49 ps at ss (E8 in the
note on the divider's delay).

| attempt | point | cml_mw / cml_mw_46 | ratio at 4.0 / 4.6 GHz | command or run | CPU |
|---|---|---|---|---|---|
| before, 14 units, 940 Ohm | ff | 3.17 / 3.17 mW | 32 / 32 | `signoff sim signoff/olas.toml divider --corner ff`, cells of 6c8dd08 | 211 s |
| 12 units, 1.1 kOhm (E7) | ff | 2.79 / 2.79 mW | 32 / 32 | exploration deck, runs A and B | 213 s |
| 12 units, 1.1 kOhm (E10) | ff, 125 °C | 2.76 mW | 32 | exploration deck, run A | 98 s |
| as committed | ff | 2.79 / 2.79 mW | 32 / 32 | `signoff sim signoff/olas.toml divider --corner ff` | 210 s |
| as committed | ff, 125 °C | 2.76 / 2.76 mW | 32 / 32 | `signoff sim signoff/olas.toml divider --corner ff --at temp=125` | 188 s |
| as committed | tt, 125 °C | 2.19 mW | 32 / 32 | `signoff sim signoff/olas.toml divider --corner tt --at temp=125` | 178 s |
| as committed | ss | 1.78 mW | 32 / 32 | `signoff sim signoff/olas.toml divider --corner ss` | 182 s |

The latches regenerate at 125 °C with low resistors (ff), and run B at ss
divides 4.6 GHz from 0.3 V differential peak. The highest CML power of the
runs is 2.79 mW, at ff.

**Withdrawn.** The 12-unit latches came in the same cells as the
AC-coupled converter (commit 17786db), which was withdrawn after the whole
loop failed loop_lock at tt on them (note on the divider's delay). The
cells of 665f22a are back, and with them 3.17 mW at ff. The 12-unit latches
alone were not run in the loop.

