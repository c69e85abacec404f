# outbuf: 14.3 mW at tt against 13 mW (not mended)

**Seen.** `signoff sim signoff/olas.toml outbuf --corner tt`, cells of
commit 6c8dd08: outbuf_mw 14.31 at 4.00 GHz and 13.95 at 3.84 GHz, against
the 13 mW budget at tt (Olas blocks, Budgets). The rise time is 39.8 ps
against 40 ps. The 13.90 mW of the note on the chain at ss, −40 °C was
taken with 1 ps steps and an ideal 50 µA into ibias.

**Cause.** The 200 fF loads alone take about 5.6 mW at 4 GHz. The fixes for
ss at −40 °C added 0.8 mA of pre-amplifier tail and an lvt pfet in S1, and
the tapered S3 and S4 are sized for the 40 ps edge, which has no margin
left. The bench prints the whole buffer's power only, so the share of each
stage in this run is not known.

**Proposed fix.** Measure the supply current of each stage first (a probe
per stage in the deck). The pre-amplifier and S1 run class A and are the
only parts whose current does not buy edge rate, so they are the first to
cut. That conflicts with the gain the buffer lacks at ss_cold (note on the
chain at ss, −40 °C), so both must be shown in the same change.
The specification's power row (32 mW for the loop at tt) is judged by the
loop bench, which was not run here.

**Attempts.** The supply current of each stage was measured in hand runs at
tt (4.00 GHz part of the outbuf deck on copies of the cell, one zero-volt
source in each stage's supply, 75–90 CPU-s each). On the cell of 665f22a:

| part | mA at tt |
|---|---|
| pre-amplifier loads | 0.70 |
| S1 (class A) | 0.69 |
| S2 | 0.90 |
| S3 | 1.74 |
| S4 and the 2 × 215 fF load | 3.66 |
| cross-coupled pair on x3 | 0.13 |
| OTA, dividers, enable | 0.07 |

The load alone takes 3.1 mA, and S3's current is almost all the charge of
S4's gates, which set the 40 ps edge. Three attempts to bring the total
under 13 mW, each with the cell change and what it did at ss_cold
(run letters as in the note on the chain at ss, −40 °C):

| attempt | change | tt mW | tt rise ps | ss_cold |
|---|---|---|---|---|
| P1 | run B without the pair, S1 lvt p 8 / n 3.2, S2 p 12 / n 4.3 | 13.22 | 39.6 | no duty |
| P2 | run K without the pair, tail 12 units, S1 lvt p 8 / n 5.2 | 12.92 | 40.5 | no duty, rise 228 ps |
| P3 | run L (run K without the pair) | 13.76 | 39.8 | duty 50.0 %, but its all-lvt S1 and S2 lose the chain at ss 125 °C (run M, 18.5 %) |

Every cut that reaches 13 mW takes gain from the front end (tail or S1),
and that is the gain ss_cold needs. Removing the cross-coupled pair saves
0.5 mW (its own 0.13 mA and its load on x3) and costs nothing at any corner
run here. The cell now spends it, and more, on S1 (0.96 mA at tt against
0.69 mA), which carries the chain at ss, −40 °C and at ss 125 °C together.

**Where it stands.** `signoff sim signoff/olas.toml outbuf --corner tt` on
the present cell: 14.36 mW, rise 39.7 ps, fall 36.7 ps, duty 49.7 %
(14.00 mW at 3.84 GHz), 165 CPU-s. The buffer is 1.36 mW over its budget. A further cut needs a
front end with more gain per milliampere than a class-A inverter with a
pfet_01v8 at cold, which was not found in the time of these runs.

That cell is now in place (b4efbbe). Into the ADC pins' route
(`signoff sim signoff/olas.toml outbuf --corner tt --at temp=27` at
55bf59c) it takes 14.25 mW at 4.00 GHz and 13.90 mW at 3.84 GHz, averaged
over the last 40 ns of each run, 1.25 mW over the budget.
