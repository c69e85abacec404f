# Divider: at 125 C with nominal or low resistors the latches stopped regenerating

**Seen.** `signoff sim signoff/olas.toml divider --corner tt --at temp=125`
(and `--corner ff --at temp=125`): no fb edge in either run. The CML outputs
followed the input 1:1 with ~30 mV of swing; ss at 125 C (high resistors)
still divided.

**Cause.** With 8 um cross-coupled pairs and ~800 Ohm loads, gm*R was ~1.4 at
27 C and fell toward 1 at 125 C (gm/I drops with temperature, and the low-R
corner takes R down with it): the hold phase no longer regenerated.

**Fix.** Cross-coupled pairs 10 um (five 2 um fingers) and loads ~940 Ohm
(res_high_po 2.85 x 6). The bench divides by 32 at tt, ss, ff, ss at -40 C,
ff at 125 C and tt at -40 and 125 C; the CML power stayed 2.3-2.6 mW with
the ideal 50 uA of that deck. With icml from olas_bias it reaches 3.17 mW
at ff (note on the CML power at ff).

With 12 tail units and ~1.1 kOhm loads (note on the CML power at ff) the
latches still regenerate at tt and ff at 125 C (`signoff sim
signoff/olas.toml divider --corner tt --at temp=125`, and `--corner ff`, cells
of commit 17786db: ratio 32 at 4.0 and 4.6 GHz).
