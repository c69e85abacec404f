# bias: V/R loop phase margin 34°

**Seen.** After the slew fix, bench `bias` (transient) showed iref overshooting
12 % at ss −40 °C and 7 % at ff 125 °C before settling. An AC loop-gain deck
broke the loop at the amplifier's xr input, through a 1 GH inductor with an AC
source on a 1 F capacitor. It was run as a temporary deck under bench `bias` and
not kept, at tt, ss −40 °C and ff 125 °C. It gave a unity gain of 50–62 MHz and
phase margins of 37°, 34° and 45°.

**Cause.** The loop has two poles. One is at gvr: the 0.8 pF compensation
capacitor plus ≈0.45 pF of mirror gates. The other is at xr: the 45 kΩ rref with
≈80 fF of its own and the device capacitance, near 45 MHz. The loop gain's
gm_p·rref ≈ 6 puts the unity gain above that second pole.

**Fix.** The compensation capacitor went to 2 pF (MIM 32 × 32 µm). The unity gain
is now 31–35 MHz, with margins of 59° (tt), 51° (ss −40 °C) and 66° (ff 125 °C),
and the start-up overshoot is 3 %. The slower slew that followed is made up by a
stronger, shorter boost: 50 µA, ending at ≈¼ of the final current. The sink that
ends it follows the constant-gm core, which runs 0.6× to 1.9× against the V/R
current. At the old ≈½ threshold, hot ff would have left only 15 % margin before
the boost never ended (it would then pull gvr low for good). At ¼ the boost ends
between ≈15 % and ≈45 % of final at every corner. Ready at ss −40 °C is 192 ns,
against 155 ns with 0.8 pF.
