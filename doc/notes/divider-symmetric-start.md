# Divider: the CML divide-by-2 stayed at its balanced state

**Seen.** `divider` bench, tt, en high from the DC point (and again with en
rising at 1 ns): the master and slave outputs stayed equal (outp = outn) for
the whole transient; nothing after the CML toggled.

**Cause.** A mismatch-free CML latch pair has a balanced equilibrium, and a
transient without noise never leaves it: every device pair is exactly
matched and the clock is exactly differential. A preset that pulled outn low
only while en = 0 did not help: it was released the moment en rose, and the
difference had decayed (~15 ps) long before the tails and the clock bias had
come up (several ns).

**Fix.** A permanent ~8 uA bleed (nfet_01v8 0.42/4, gate at vdd) from the
slave's outn to vss: ~6 mV of built-in offset, ~15 uW. The balanced state is
no longer an equilibrium, the divider starts from the powered-down state at
tt, ss and ff (start_ns in the bench), and the same offset leaves the
converter and the TSPC chain at a defined level while en = 0.
