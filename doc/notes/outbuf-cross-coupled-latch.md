# outbuf: cross-coupled pair between the chains latched at ss

**Seen.** Bench `outbuf` at ss. Cross-coupled inverters (p 8 / n 3 um)
between x3p and x3n, about 1/3 of the S3 drivers, made the duty 50.3 % at tt.
At ss, x3p stuck high and x3n stuck low, and clkp/clkn stopped toggling.

**Cause.** At ss the S3 inputs (x2) swung only 0.07–0.84 V, and the S2/S3
drivers could not overpower a latch one third their size.

**Fix.** The pair is now 1/7 of S3 (p 4 / n 1.5 um, lvt nfet). It only
aligns the two chains' crossings, and the duty loop sets the duty. The pair
also drew 1.5 mA while en = 0: both chains park x3 high, and its nfets
fought S3's pfets. An en footer under its nfets removed this current (13 nA
left at tt).
