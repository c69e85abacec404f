# Divider: the CML-to-CMOS converter did not reach the rails

**Seen.** `divider` bench deck, tt, 4.0 GHz: the self-biased amplifier's
output swung 0.65-1.56 V, but the following inverter's output only dipped to
1.25 V, so the first TSPC stage never clocked.

**Cause.** The amplifier's output is centred near its mirror-diode level
(vdd minus a pfet Vsg, ~1.1 V); the inverter's trip point is set by its own
pfet/nfet strengths (pfet_01v8 is weak here) and sat well below that. The
two do not track over corners either.

**Fix.** The amplifier output is AC-coupled (~50 fF MIM) into an inverter held
at its own trip point by a ~45 kOhm poly feedback resistor; a second inverter
drives the TSPC clock. The decision level now is the inverter's own trip
point at every corner.

The self-biased amplifier was later removed for speed (note on the divider's
delay).
