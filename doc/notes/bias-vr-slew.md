# bias: V/R reference slow to start when cold

**Seen.** First version, bench `bias`, corner ss at −40 °C
(`signoff sim signoff/olas.toml bias --corner ss --at temp=-40`): ready 312 ns and
iref/ivco within 2 % only 235 ns after en (limit for ready 0.4 µs). At tt it was
157 ns.

**Cause.** At en the pfet mirror gate gvr starts at vdd. The V/R amplifier's
10 µA tail, only about 6 µA with the constant-gm core cold, slewed the 0.8 pF
compensation capacitor and the mirror's gate capacitance about 0.9 V down. For the
first 0.6 V of that the pfets were below threshold, so no current flowed.

**Fix.** The amplifier tail went to 20 µA, with its pair at l = 1 so that gm, and
with it the loop's unity-gain frequency, stays about the same. A slew boost adds
a core-mirrored pull-down on gvr while a 1/8-unit sense pfet carries less than a
small core-mirrored sink, which carries it across the dead zone. The vmid
follower's tail also went to 20 µA. With the later compensation (the note on the V/R
loop's phase margin: 2 pF, boost 50 µA until ≈¼ of final), ss at −40 °C gives
ready 192 ns and settles in 116 ns; tt gives 112 and 69 ns. The cells of
commit 6c8dd08 give 203 and 122 ns at the ss_cold crossing (the same
point) and 118 and 70 ns at tt (Olas blocks).
