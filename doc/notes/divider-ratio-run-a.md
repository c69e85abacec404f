# Divider: ratio below 32 in run A after the converter change (cells withdrawn)

**Seen.** `signoff sim signoff/olas.toml divider --corner ss` and
`signoff sim benches/crossings.toml divider --corner ss_cold`, cells of
commit 17786db: div_ratio = 31.999 in run A (4.0 GHz, started from en),
against 32 exactly. Run B, started from the DC point, gave 32 at every
point. 31.999 is 0.5-0.6 ps short over the four fb periods that run A
spans (3rd to 7th fb rise, about 40 to 75 ns after en), so the fb edge was
still moving in that window. No period was miscounted.

**Cause.** The feedback resistor of the converter's first inverter
(~45 kOhm) and its ~130 fF coupling capacitor leave ci settling long after
en, and the converter's delay moves with it. This is inferred from the
attempts below: a 1 ps time step gave the same figure, so the bench's 4 ps
step is not the cause, and a resistor of about a third of the value
removed most of the drift.

**Attempts.** The ~13 kOhm resistor (res_high_po_0p35 at l = 12) brought run
A to 31.9999 at ss and 31.9996 at ss_cold, but at ss_cold run B (4.6 GHz,
started from the DC point) had its third fb rise only at 42 ns and no
seventh rise by 72 ns, so the bench printed no ratio. At ~25 kOhm (l = 24)
run A read 31.99955 at ss_cold, which is still 0.45 ps short, and run B
divided but its first TSPC stage took 119 ps (0.485 ns in all, against 0.473
ns at 45 kOhm). We kept ~45 kOhm. A smaller coupling capacitor with a
shorter resistor has not been tried. Note that at ss_cold the 4.6 GHz delay
is 39 ps longer than the 4.0 GHz delay (0.473 against 0.434 ns) with the
cells as they are.

| attempt | run | point | div_ratio, run A | delay | CPU |
|---|---|---|---|---|---|
| 45 kOhm | `signoff sim signoff/olas.toml divider --corner ss`, commit 17786db | ss | 31.999 | 0.406 ns | 182 s |
| 45 kOhm | `signoff sim benches/crossings.toml divider --corner ss_cold`, commit 17786db | ss_cold | 31.999 | 0.434 ns | 201 s |
| 45 kOhm | exploration deck, run A, 1 ps step | ss | 31.99951 | 0.406 ns | 334 s |
| ~13 kOhm | exploration deck, run A, 4 ps step | ss | 31.99992 | 0.385 ns | 75 s |
| ~13 kOhm | `signoff sim benches/crossings.toml divider --corner ss_cold`, commit 4c29fb2 | ss_cold | 31.99962 in run A; run B found no 7th fb rise | 0.414 ns | 149 s |
| ~25 kOhm | exploration deck, runs A and B, 4 ps step | ss_cold | 31.99955 in run A, 32.00027 in run B | 0.425 / 0.485 ns | 150 s |

The same drift showed in the whole loop: run T at tt on these cells kept
moving for hundreds of ns and missed loop_lock (note on the divider's
delay), so the cells were withdrawn and the divider of 665f22a is back.

