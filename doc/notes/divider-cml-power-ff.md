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

**Proposed fix.** The tt power must be at most 2.4 mW to hold 3 mW at ff. A
tail of 13 units a latch with loads of about 1.0 kΩ keeps the swing and
gives about 2.35 mW at tt and 2.95 mW at ff, which leaves too little margin;
12 units with about 1.1 kΩ give about 2.2 and 2.75 mW. Either must be checked
again for regeneration at 125 °C with low resistors and for 4.6 GHz at ss
with 0.3 V differential peak, the two cases that set the present sizes.
