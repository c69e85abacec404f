# outbuf: the chain stops at ss, −40 °C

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
adds 0.34 mW; the smaller S3 and S4 save 0.41 mW. That was 0.9 mW over the
13 mW budget. The deck of commit 6c8dd08 (2 ps steps, bias block's current)
gives 14.31 mW at tt, in the note on the buffer's power.

The table above was made with the deck of that time: an ideal 50 µA into
ibias, an ideal source at vdd − 0.1 V common mode and 1 ps steps.

**Seen again (not mended).** The deck now takes ibuf from olas_bias and
drives the input through 150 Ω a side at 1.2 V common mode.
`signoff sim benches/crossings.toml outbuf --corner ss_cold` (ss, 1.71 V,
−40 °C, high resistors and capacitors, which is also ss at −40 °C), cells
of commit 6c8dd08, failed: clkp crosses vdd/2 fewer than six times from
95 to 100 ns at 4.00 GHz, so the duty is not measured. The figures that
come out are rise 245 ps, fall 260 ps, 5.9 mW and vc still moving 52 mV in
the last 10 ns. At 3.84 GHz the duty is 29.5 % (clkp) and 41.3 % (clkn),
and the rise is 299 ps. ibuf is 43.5 µA.

Two copies of that run's deck were run by hand in ngspice to find the
cause:

| change to the crossing's deck | at 4.00 GHz | at 3.84 GHz |
|---|---|---|
| none (the bench's run) | no duty, rise 245 ps, vc drift 52 mV | duty 29.5 %, rise 299 ps |
| ideal 50 µA into ibias | duty 36.2 %, rise 314 ps, vc drift 44 mV | duty 52.0 %, rise 51 ps |
| 1 ps steps | rise 270 ps, fall 1020 ps, vc drift 41 mV | not read |

The step size is not the cause. With 50 µA the buffer works at 3.84 GHz
but not at 4.00 GHz, so the 13 % lower bias current is only part of it.
The duty loop does not settle in either copy, as it did not before the
first fix, and the chain is again short of gain at this point with the
present source.

**Proposed fix.** The cell needs gain at cold ss that does not depend on
the duty loop. Either the pre-amplifier's tail is raised by the ratio of
50 µA to the cold ibuf (from 16 to 19 units) with its loads cut to match, or S1's
lvt pfet is widened. Both add power at tt, which is already over budget,
and S3 and S4 cannot shrink again without losing the 40 ps edge at tt
(39.8 ps now). The power and this case have to be solved together. The fix must be shown at
ss_cold and at ss with the temperature at −40 °C, both at 4.00 and
3.84 GHz.

**Mended, then withdrawn.** The cell had a wider lvt pfet in S1 (w 8, l 0.35, beside
the pfet_01v8 of w 10), S1's nfet at 7.5 µm, S1's self-bias resistor at
40 kΩ, the duty loop's Rc at 150 kΩ with 10 kΩ in series with its 1.6 pF
capacitor, and no cross-coupled pair on x3. The hand runs below used the
4.00 GHz part of the outbuf deck (100 ns, 2 ps steps, figures from 95 ns)
on copies of the cell with olas_bias and the crossing's models, one ngspice
process at a time, 75–95 CPU-s each. "Toggles" means the deck's duty
measures found six rising edges.

| run | change from the cell of 665f22a | ss_cold at 4.00 GHz |
|---|---|---|
| A | S2 p 8 / n 3, for more S1 gain | no duty, rise 1037 ps |
| B | S1 pull-up lvt only (w 10, l 0.35), n 4 | duty 49.8 / 51.4 %, vc drift 23.6 mV; a 200 ns run showed s swinging 0.47–0.91 V (loop hunting) |
| C | B with an lvt pfet (w 4) beside S2's | duty 80 % |
| D | B, S2 p 12 / n 4.3 | duty 9.6 % |
| E | B, S2 AC-coupled and self-biased, loop on S2's input | no duty, loop hunting |
| F | B, S1 nfet 6.5 | duty 52.6 / 52.9 %, s still ringing 0.69–0.91 V |
| G | F, Rc 300 kΩ, Ci 0.8 pF | duty 46.8 %, vc 1.52 V at the top of its range |
| G' | G with vc held at 1.52 V | duty 45.5 %, no ringing: the ringing is the duty loop's |
| H | F, S2 pull-up lvt only (w 9, l 0.35), n 5.8 | duty 53.0 %, ringing |
| I | H, Ci 3.2 pF, Rf 20 kΩ, Rc 33 kΩ | settled, duty 46.3 %: the OTA's gain into 16.5 kΩ is too low |
| J | H, pfet current injection from an integrating vc | vc slews from 1.67 V and the chain does not toggle within 100 ns |
| K | H, Rf 40 kΩ, Rc 200 kΩ, S2 n 4.5 | duty 49.8 %, vc drift 7.7 mV |
| L | K without the cross-coupled pair | duty 50.0 %, vc drift 14.5 mV (ringing) |
| M | L, 10 kΩ in series with Ci | duty 48.0 %, vc drift 0.3 mV; at ss 125 °C duty 18.5 % |
| N | M with S1 pfet_01v8 w 10 beside lvt w 8, n 6, S2 back to p 14 / n 5 | ss 125 °C 48.7 %; ss_cold 42.9 %, vc 1.53 V |
| O | N, S1 nfet 7.5, Rc 150 kΩ (the cell now) | ss_cold 47.4 %, ss 125 °C 49.4 % |

Runs B to H show the cause of the remaining failure. Once S1 has gain at
cold, the chain needs S1's rest point moved by 0.1–0.15 V, and at that
point the duty changes steeply with vc. With Rf 65 kΩ the self-bias settles
in 10–15 ns (run G'), a pole inside the duty loop, so the loop rang with a
period near 20 ns. The cure was a lower loop gain (Rc/Rf from 1.5 to 3.75),
a faster self-bias (40 kΩ) and a zero under Ci. An all-lvt S1 or S2 works
cold but loses the chain at ss 125 °C (run M), where the l = 0.35 lvt pfet
is slow, so S1 keeps both pfets.

The duty read at 95–100 ns at ss_cold still moves slowly upward. The bias
is not the cause: the deck starts from the operating point, where ready is
already high and ibuf stays at 43.52 µA through the run. The buffer itself
settles from the no-signal point with a time constant of about 18 ns.

**Result.** `signoff sim benches/crossings.toml outbuf --corner ss_cold`
on the cell of run O: duty 47.4 % at 4.00 GHz and 47.3 % at 3.84 GHz
(clkn the same), rise / fall 52.5 / 43.3 ps, 10.46 mW, vc drift 0.22 mV,
ibuf 43.5 µA, 192 CPU-s. The margin to the 47 % edge is 0.4 points.

The same cell at the corners of the sign-off configuration
(`signoff sim signoff/olas.toml outbuf --corner C`, `--at temp=-40` for
ss, −40 °C, which the configuration runs with high resistors, so it gives
the ss_cold figures again) and at the crossings
(`signoff sim benches/crossings.toml outbuf --corner X`):

| point | rise / fall ps | duty % 4.00 / 3.84 GHz | mW 4.00 GHz | jitter fs | CPU s |
|---|---|---|---|---|---|
| tt 27 °C | 39.7 / 36.7 | 49.7 / 49.7 | 14.36 | 156 | 165 |
| ss 125 °C | 49.5 / 50.9 | 49.5 / 49.5 | 11.53 | 274 | 183 |
| ss −40 °C | 52.5 / 43.3 | 47.4 / not kept | 10.46 | 242 | 184 |
| ff −40 °C | 33.1 / 29.2 | 50.2 / 50.2 | 17.14 | 93 | 193 |
| tt −40 °C | 40.3 / 33.5 | 49.3 / 49.3 | 13.99 | 139 | 165 |
| tt 125 °C | 40.4 / 42.6 | 50.4 / 50.4 | 14.88 | 184 | 164 |
| ff 125 °C | 34.9 / 37.0 | 51.2 / 51.1 | 18.54 | 135 | 160 |
| ss_cold | 52.5 / 43.3 | 47.4 / 47.3 | 10.46 | 242 | 192 |
| ss_rc_low | 49.5 / 50.9 | 49.3 / 49.3 | 11.75 | 232 | 179 |
| ff_hot_low | 38.5 / 39.8 | 50.7 / 50.7 | 14.23 | 152 | 185 |
| ff_rc_high | 33.1 / 29.2 | 50.3 / 50.3 | 16.71 | 120 | 173 |

clkn's duty equals clkp's within 0.01 points at every point. The 3.84 GHz
figures of the ss −40 °C run were not kept (its log was overwritten by the
next run). The tt −40 and 125 °C points run with high and low resistors,
as the configuration pairs them. Their rise times, 40.3 and 40.4 ps, are
over 40 ps; the edge budget is stated at tt and is met at 27 °C (39.7 ps).

**Withdrawn from the loop.** The whole loop at ss on this cell (`signoff sim
signoff/olas.toml loop --corner ss` at 7530ff4, with the divider of
665f22a) stopped in run B: its first pair came at +251.9 ps where it was
placed at +0.8 ps, one tank cycle off. Run B times fb's first edge in a
transient with the pump off and closes the loop in a second with it on,
and the divider's start from en fell on opposite tank cycles in the two.
The buffer only loads the tank, so it moved the divider's start by a
fraction of a cycle, enough to tip it. The cell of 665f22a is back, with its
stop at ss_cold (pending outbuf_ss_cold), until run B times fb with the
pump on as run T already does.

**Landed.** The cell of run O is in place again, with its devices as
measured (b4efbbe, text restyled at 55bf59c). The outbuf bench now drives
it at 0.7 V differential peak through the tank's impedance into the ADC
pins' route, at both frequencies, and the rows adc_clock and
adc_clock_duty judge every cycle of the last 40 ns of each run at the nine
points. At ss −40 °C (`signoff sim signoff/olas.toml outbuf --corner ss
--at temp=-40` at 55bf59c) no edge is missed and the worst cycle is
46.82 % at 4.00 GHz and 46.68 % at 3.84 GHz, read from 80 ns while the
duty still rises. A 200 ns hand run of the same deck at 3.84 GHz settles
at 47.63–47.65 % from 160 to 200 ns. S2 was not changed. The other
points are in Olas blocks, Output buffer.
