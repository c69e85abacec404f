# Divider: input-to-fb delay over budget

**Seen.** `signoff sim signoff/olas.toml divider --corner tt` (first complete
run): delay_ns = 0.68 ns against the 0.6 ns budget; the converter took ~185 ps and each TSPC stage ~95-130 ps.

**Cause.** The converter's amplifier ran at ~0.2 mA with 3 um devices, and
each TSPC stage's clock-to-qb path ended in a 0.6/1.2 um inverter whose weak
pfet drove the next stage's ~7 fF clock load.

**Fix.** Converter amplifier devices doubled (input pair 6 um, tail 2/0.3);
TSPC output path widened (q pull-down pair 2 um, q pull-up 2 um, qb inverter
1/3 um). The first divider deck then gave 0.42 ns at tt, 0.55 ns at ss,
0.32 ns at ff and 0.57 ns at ss -40 C, with an ideal 50 uA into ibias, an
ideal sine at vdd common mode and 10 fF on fb.

**Seen again (not mended).** The deck now takes icml from olas_bias, drives
the input through 150 Ohm a side at 1.2 V common mode and loads fb with the
PFD's and the logic's flip-flops and 20 fF. With it the delay is over budget
at ss and at two crossings (`signoff sim signoff/olas.toml divider --corner
ss`, `signoff sim benches/crossings.toml divider --corner X`, cells of
commit 6c8dd08). Stage delays of run A, in ps:

| point | input to CML slave | converter | TSPC 1 | TSPC 2 | TSPC 3 | TSPC 4 to fb | delay_ns |
|---|---|---|---|---|---|---|---|
| tt | 36 | 161 | 63 | 64 | 64 | 97 | 0.484 |
| ss | 43 | 222 | 85 | 84 | 84 | 123 | 0.641 |
| ss_cold | 39 | 257 | 81 | 80 | 80 | 124 | 0.661 |
| ss_rc_low | 31 | 210 | 85 | 84 | 84 | 123 | 0.618 |

The converter takes a third of the delay and grows most at ss, and the last
stage, which drives the flip-flops and the route, takes 40 ps more than the
stages before it. icml is 42.9 uA at ss and 44.7 uA at ss_cold in these runs,
against the 50 uA the cells were sized on. The runs do not separate the
effect of the lower current from that of the load and the source.

Proposed fix: more current in the converter's self-biased amplifier (its
branch sets the converter's slew at ss), and a kit inverter pair on fb sized
for its load, so the last TSPC stage drives one gate. Both cost digital
power, which has 0.3 mW left at tt (Olas blocks, Divider).
