# outbuf: taper too slow for full swing at ss; duty 40 %

**Seen.** Bench `outbuf` at ss (1.71 V, 125 °C). The open-loop chain was
pre-amplifier, S1 self-biased, then S2..S4 with fanout ~2.5 and std-Vt
nfets. Each stage took ~50 ps. The internal nodes did not reach the rails
(x1p 0.34–1.34 V, clkp peaked at 1.61 V of 1.71 V) and duty_pct was 39.7,
against 48.1 at tt and 49.4 at ff. With std-Vt nfets and a std-Vt S2 after an
lvt S1, duty at tt alone ranged from 32 % to 59 %.

**Cause.** Every node carries the 15 fF wire estimate, and a pfet_01v8 gives
only ~1/3 the current per um of the nfet. This makes each stage's
transition a large part of the 125 ps half period at ss. The duty error is
then the alternating sum of the stages' rise/fall delay differences. Those
differences change with the corner and with the input slope, and both
chains carry the same error, so it is common to clkp and clkn.

**Fix.** lvt nfets in every inverter (one threshold family, p:n 2.5–3.1), a
gentler taper at the front (S2 fanout ~1.4 from S1), and a duty loop. The
loop low-passes (clkp + clkn)/2 against vdd/2 on an OTA (nfet lvt pair,
l = 1) that drives vc on 0.8 pF. vc moves both S1 rest points through
100 kOhm. After this change the bench gives duty_pct 51.5 (ss), 50.0 (tt)
and 50.2 (ff).
