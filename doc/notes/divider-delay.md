# Divider: input-to-fb delay over budget

**Seen.** `signoff sim signoff/olas.toml divider --corner tt` (first complete
run): delay_ns = 0.68 ns against the 0.6 ns budget; the converter took ~185 ps and each TSPC stage ~95-130 ps.

**Cause.** The converter's amplifier ran at ~0.2 mA with 3 um devices, and
each TSPC stage's clock-to-qb path ended in a 0.6/1.2 um inverter whose weak
pfet drove the next stage's ~7 fF clock load.

**Fix.** Converter amplifier devices doubled (input pair 6 um, tail 2/0.3);
TSPC output path widened (q pull-down pair 2 um, q pull-up 2 um, qb inverter
1/3 um). With the final cells the delay is 0.42 ns at tt, 0.55 ns at ss,
0.32 ns at ff and 0.57 ns at ss -40 C (the worst case, 30 ps inside the
budget); digital power is 0.9 mW at tt.
