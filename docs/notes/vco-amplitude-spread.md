# VCO: amplitude and stress follow ivco's corner spread (open)

**Seen.** `signoff sim signoff/olas.toml vco --corner C --at temp=T`, final
runs, at the code that locks 4.00 GHz:
tt 27 C: 0.92 V differential peak, 4.0 mA; core Vds up to 1.83 V;
ss 125 C: 0.57 V, 2.9 mA (under the 0.7 V minimum; 0.31 V at code 15);
ff -40 C: 1.29 V, 5.4 mA (6.8 mA at code 15); over all codes and vctrl
the core's Vds reaches 2.01 V and Vgd 2.06 V (over 1.89 V), and the
amplitude 1.34 V at code 15 (over 1.3 V).

**Cause.** The core current is a fixed multiple of ivco, and the bias's
ivco is V/R: 79 uA at ss 125 C and 126 uA at ff -40 C for 100 uA at tt
(operating point of the bias into the VCO's diode). The tank's Rp also
moves with coil_q (10/11/12), so the amplitude spreads ~2.5x from ss hot to
ff cold, while the window 0.7-1.3 V allows 1.86x.

**Fix (not done).** Either a core current with a smaller corner spread
(an ivco within about +-12 % of tt over corners and temperatures), or an
amplitude loop in the vco level: a peak detector on outp/outn against a
reference that trims the tail mirror's legs. Until then ss misses the
minimum amplitude and ff the stress and maximum amplitude.
