# outbuf: enable-gated first inverter too weak to toggle the chain

**Seen.** First cut, bench `outbuf`, tt (ngspice on the cell with the
bench's input, 10 ns). S1 (the self-biased inverter after the pre-amplifier)
was an inverter with an en-gated pfet header and nfet footer and a park
pull-up. Its output swung only 0.59–1.03 V; x2 never crossed S3's threshold
and clkp/clkn sat at one rail.

**Cause.** The header and footer doubled S1's series resistance on a 0.8 V
pk-pk input, and S1 also had to drive S2's gate plus the 15 fF wire load at
4 GHz. The stage had too little gain-bandwidth to give S2 a full swing.

**Fix.** S1 is now a plain inverter. To disable it, a transmission gate (en)
in series with the 65 kOhm self-bias resistor opens and an nfet parks the S1
input at vss, so S1 draws no crowbar current while en = 0. S1 was also made
larger (p 10 / n 4 um, lvt nfet).
