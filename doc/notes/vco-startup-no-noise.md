# VCO bench: the start-up deck never oscillated

**Seen.** `signoff sim signoff/olas.toml vco --corner tt --at temp=27`, start-up
deck (code 7, vmid, en rising at 2 ns): the differential output stayed at
0.000 V for the whole 300-400 ns, and the first bench version still printed
a start-up time (296-396 ns) from the flat envelope.

**Cause.** The netlist is exactly symmetric and a transient has no noise, so
nothing excites the differential mode. The one kick (10 fC at 2.5 ns) came
while the mirror gate (20 kOhm x 2 pF) was still charging, so the core had
no gain yet and the kick died away.

**Fix.** The start-up deck kicks outp with 10 fC every 10 ns (~5 mV on the
tank, standing for the noise), so the first kick after the core has gain
starts it; the bench now fails ("no oscillation") when the final envelope
is under 0.1 V instead of printing a time.
