# VCO: reach from vmid and Kvco at 3.84 GHz at the hot and cold ends (open)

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

**Attempts.** 1: the staggered taps of the first landing with the new core
and bank (these figures). Next: spread the groups wider (five groups, or
taps 0.40-0.90 vdd) so the window keeps a group in its steep part at both
ends, and recheck Kvco at the lock points.
