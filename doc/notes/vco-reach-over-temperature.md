# VCO: reach from vmid and Kvco at 3.84 GHz at the hot and cold ends

**Seen.** The vco bench at the 9 points (`signoff sim signoff/olas.toml vco
--corner C`):

| point | reach up | reach down | Kvco 3.84 GHz |
|---|---|---|---|
| ss 125 C | 62 MHz | 115 MHz | 245 MHz/V |
| tt 125 C | 74 MHz | 117 MHz | 204 MHz/V |
| ff 125 C | 93 MHz | 125 MHz | 274 MHz/V |
| ss 27 C | 98 MHz | 111 MHz | 269 MHz/V |
| tt -40 C | 130 MHz | 97 MHz | 280 MHz/V |
| ff -40 C | 142 MHz | 91 MHz | 216 MHz/V |

The budget is 101 MHz each way (landing plus drift) and 225-375 MHz/V.

**Cause.** The four varactor groups' transitions sit at fixed taps, and the
C-V moves with temperature, so the steep part slides toward one end of the
window: hot, the top of the window runs flat; cold, the bottom does. The
temperature-weighted ladder (vco-drift, attempt 2) moves the taps the
other way but by less than the C-V moves.

**Attempts.**

1. The staggered taps of the first landing with the new core and bank
   (the figures above).
2. The taps hung from a pfet diode, so they rise 0.4-1.4 mV/K and follow
   the C-V (vco-drift, attempt 3). Development sweeps of vctrl (seven
   settled 14 ns points at the lock code): ss 125 C, code 4, up 90 to
   110 MHz; ff -40 C, code 10, down 92 to 100 MHz; tt -40 C, code 7, up
   140, down 110 MHz. Spreading the top tap either way (vb4 0.79 or
   0.92 vdd) lost 2-5 MHz of reach up at ss 125 C, code 6.
3. The top varactor group 1.25 times the others, for the top of the
   window when hot: the vco bench at ss 125 C then read up 102.5 MHz at
   code 6 and Kvco 332 / 307 MHz/V (`signoff sim signoff/olas.toml vco
   --corner ss --at temp=125`).

The vco bench's own reading of the window's top had been 15-25 MHz low:
its points read the frequency 2.5-4.5 ns after a kick, while the swing
grew past its settled value and the varactors turned it into frequency.
The points now read in the 2 ns after the kick, with the kick sized to
the settled swing. The 9-point figures are in the VCO document.

**The ss_rc_low crossing (open).** `signoff sim benches/crossings.toml vco
--corner ss_rc_low` on the landed cells reads 98.77 MHz up from vmid at
code 9, against 101 MHz. The crossing is ss 125 C with low resistors and
capacitors, the hot end of attempt 3 above with a tank that sits higher in
frequency, so the lock code is 9 rather than 4.

Attempt 4 made the top varactor group 1.5 times the others instead of
1.25 times (MIM 21.7 um, varactor w = 72 um, nf = 36). It was run in
development decks cut from the vco bench (its start-up, then kicked points
at code 9, vctrl 0.4 V, vmid and vdd - 0.4 V, ss_rc_low). The decks kick
every point with the same charge, where the bench sizes each kick from the
code before, so their readings are compared with each other only: the
landed group read 109.8 MHz up and 134.9 MHz down, the larger group
118.9 MHz up and 135.4 MHz down, with vmid 27 MHz lower (3957 against
3984 MHz). That shift moves the lock codes, the cover, the overlap and
Kvco at every point, so it was not
landed without the vco bench at the 9 points, the pn bench and the loop.
Best figure on the landed cells: 98.77 MHz.

