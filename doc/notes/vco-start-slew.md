# VCO: the start-up from en took longer than the bench's 300 ns

**Seen.** `signoff sim signoff/olas.toml vco --corner ss --at temp=125`,
start-up deck (code 7, vmid, en at 2 ns, class C at 152 ns): no oscillation
by 300 ns; probing the same deck, the mirror gate reached only 0.55 V of its
0.67 V at 190 ns, and L3's tap (vint driver output) stayed near 0 V until
150 ns, then rose at ~5 mV/ns.

**Cause.** Two slow nodes in the vco level. The mirror gate's RC was 20 kOhm
with 2 pF added to ~3 pF of leg gates (~100 ns). The vint driver's OTA tail
was 10 uA against a 1 pF Miller capacitor, so the tap slewed at ~10 V/us
toward 1.5 V, and until it rose the core devices had no gate bias.

**Fix.** Mirror gate filter 5 kOhm with no added capacitor (~15 ns); OTA tail
40 uA and Miller capacitor 0.5 pF (~80 V/us). The same ss deck then started
at ~75-100 ns with the tap at 1.46 V (class B) and stepped to 1.10 V.
