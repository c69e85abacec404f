# outbuf: the chain stops at ss, −40 °C (closed)

**Seen.** `signoff sim signoff/olas.toml outbuf --corner ss --at temp=-40`
on the first cut. clkp stays at 0 V and outbuf_mw is 3.67, so no figure
about edges or duty comes out. Waveforms from the same deck run directly in
ngspice, at 58–60 ns:

| node | swing |
|---|---|
| op | 0.94–1.61 V |
| ap | 0.41–1.00 V |
| x1p | 0.37–1.06 V |
| x2p | 0.11–0.92 V |
| x3p | 0.89–1.71 V |

The duty loop's sense node sits at 0.1–0.2 V against 0.85 V. The same cell
works at ss 125 °C (duty 51.5 %), tt −40 °C (49.6 %), tt 125 °C (50.4 %) and
ff 125 °C (50.7 %).

**Cause.** Three parts, found with ngspice runs of the bench on copies of the
cell (same input, 60–150 ns):
1. S1's gain. S1 rests at its own trip, about 0.7 V. At 1.71 V, −40 °C and
   slow devices, the pfet_01v8 (|Vt| 0.92 V in the kit's model) is then
   nearly off, so S1 has a gain of about 1.2 at 4 GHz. At Vsg 0.91 V and
   Vsd 0.91 V, S1's pfet_01v8 (w 10) conducts 6 µA, while a pfet_01v8_lvt
   of w 4, l 0.35 (|Vt| 0.57 V) conducts 63 µA (ngspice operating point,
   ss models, −40 °C). S2's output then centres low (x2p
   0.11–0.92 V) and never crosses S3's trip. Driving S1's coupling capacitor
   from an ideal source showed what the chain needs: 1.1 V pk-pk toggles it
   (duty 48.8 %), 0.8 V pk-pk does not. More tank swing alone does not help
   either: with 0.55 V peak at the input, op is only 0.87–1.63 V, because
   the 0.6 mA pre-amplifier is limited by R·C on S1's load.
2. The duty loop hunted. Where the chain is short of gain, the duty changes
   steeply with S1's rest point. With 0.8 pF on vc, versions with more
   front-end gain did not settle in 150 ns runs. vc moved by 30–60 mV
   between 40 and 150 ns, the sense node rippled (0.47–0.70 V against
   0.85 V), and the duty read anywhere from 50 to 60 % depending on the
   moment. The same cell with 1.6 pF settled by 80 ns.
3. The loop ran out of correction. Its OTA starved at −40 °C: the
   pfet_01v8 mirror diode left pd at 0.44 V, and a 12 µA tail could not
   supply the ~5 µA that S1's rest point needs there. Duty settled at
   48.4 %.

**Fix.**
- S1 gets a pfet_01v8_lvt (w 4, l 0.35) beside each pfet_01v8. It gives S1
  gm at the cold trip and is small, so it adds little load at 125 °C. The
  S1 nfet goes from 4 to 5 µm so that S1's trip stays near S2's.
- The pre-amplifier tail goes from 0.6 to 0.8 mA (m 12 → 16) and the loads
  from ~1.6 to ~1.3 kΩ (R·C ~60 ps). At ss, −40 °C op swings 0.88–1.59 V
  and ap 0.46–1.04 V, and x2p now reaches 0.10–1.39 V.
- Duty loop: Ci from 0.8 to 1.6 pF (it stopped hunting). The OTA mirror is
  now pfet_01v8_lvt w 8 / l 1 (pd 0.83 V cold), and the OTA tail goes from
  12 to ~25 µA.
- To hold tt power, S4 goes from p56/n18 to p50/n16 and S3 from p28/n10 to
  p25/n9. This costs ~3 ps of edge at tt (38.7 ps rise, limit 40 ps).
- The bench now runs 100 ns and takes its figures from 95 ns on. At
  ss, −40 °C vc is within 10 mV of its final value by 40 ns (a 150 ns
  run: 0.988, 0.984, 0.976, 0.979 V at 40, 80, 120, 150 ns). The bench
  prints settle_mv (vc drift over the last 10 ns) and repeats the
  measurement at 3.84 GHz.

**Run that shows it.**
`signoff sim signoff/olas.toml outbuf --corner ss --at temp=-40`:
duty 50.4 % (4.00 GHz) and 49.4 % (3.84 GHz), edges 49.9/39.9 ps,
settle_mv 3.1. The same bench at every corner and cross temperature
(`--corner C`, `--at temp=T`); input 0.35 V peak a side:

| point | rise/fall ps | duty % 4.00 / 3.84 GHz | mW 4.00 GHz |
|---|---|---|---|
| tt 27 °C | 38.7 / 35.4 | 50.4 / 50.4 | 13.90 |
| ss 125 °C | 46.9 / 48.2 | 50.1 / 50.2 | 11.61 |
| ff −40 °C | 32.4 / 28.4 | 50.4 / 50.4 | 16.00 |
| ss −40 °C | 49.9 / 39.9 | 50.4 / 49.4 | 10.77 |
| ss 27 °C | 47.5 / 41.9 | 49.7 / 49.7 | 11.23 |
| tt −40 °C | 39.3 / 32.3 | 50.2 / 50.2 | 13.53 |
| tt 125 °C | 39.1 / 41.2 | 50.6 / 50.6 | 14.45 |
| ff 125 °C | 33.9 / 36.0 | 50.9 / 50.8 | 17.50 |

clkn's duty equals clkp's within 0.05 %. The tt power was 13.63 mW before
the fix and is 13.90 mW after it. The pre-amplifier adds 0.32 mW and S1
adds 0.34 mW; the smaller S3 and S4 save 0.41 mW. That is 0.9 mW over the
13 mW budget, inside the 14.5 mW the team accepts.
