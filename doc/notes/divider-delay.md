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

**Seen again.** The deck now takes icml from olas_bias, drives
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

**Cause.** Replacing the amplifier by an inverter (E1 below) took the
converter from 222 to 138 ps at ss, so most of its delay was in the
amplifier. In a rerun of E2 (ss_cold) with waveforms saved, the first
inverter's output swung only 0.32-1.08 V, at a rate set by its own current
near the trip point. In a rerun of E8 (ss, run A) with waveforms saved, each
TSPC stage took about 35 ps from clock to the fall of q, and the 3 um pfet
of the qb inverter took about 50 ps into the next stage's clock and 86 ps
into fb's two flip-flops and 20 fF.

**Attempt, withdrawn.**

- The amplifier is removed. inp is AC-coupled (~130 fF) into an inverter
  (4.5/9 um) held at its own trip point by a feedback resistor. A second
  inverter (1/6 um, standard-Vt nfet) drives the first TSPC clock. Its
  sizes come from the note on the converter's rest state. inn carries an
  18 fF dummy capacitor in place of the converter's input.
- The first inverter is wide for its load, because at ss_cold the current it
  has near the trip point sets how fast its output moves.
- In each TSPC stage the q pull-down pair is 3 um (was 2 um) and the qb pfet
  is 6 um (was 3 um).

We ran the attempts on an exploration deck, which is the divider bench's
deck with run A only (or runs A and B where marked), built from the
candidate cells with the corner's models. Every figure is from run A at
4.0 GHz unless marked.

| attempt | change | point | delay | converter | TSPC 1-4 | CPU |
|---|---|---|---|---|---|---|
| E1 | amplifier replaced by an AC-coupled inverter 1.5/3 um, a dummy of the same on inn, 2/4 um after it | ss | 0.556 ns | 138 ps | 87, 84, 84, 123 ps | 98 s |
| E2 | as E1 | ss_cold | 0.610 ns | 196 ps | 93, 80, 80, 124 ps | 115 s |
| E3 | as E1 | tt | 0.425 ns | 105 ps | 65, 64, 63, 97 ps | 109 s |
| E4 | first inverter 3/6 um, ~100 fF coupling | ss_cold | 0.555 ns | 150 ps | 83, 80, 80, 124 ps | 112 s |
| E5 | three inverters from inn, 1.5/3, 1.5/3, 2/4 um | ss_cold | 0.644 ns | 245 ps | 78, 80, 80, 124 ps | 109 s |
| E6 | first inverter 4.5/9 um, ~130 fF, second pfet 5 um | ss_cold | 0.527 ns | 125 ps | 78, 80, 80, 124 ps | 90 s |
| E8 | E6 with the CML tails at 12 units (note on the CML power at ff), runs A and B | ss | 0.511 ns | 91 ps | 82, 84, 84, 123 ps | 191 s |
| E11 | TSPC q pull-down 3 um, qb pfet 6 um | ss | 0.408 ns | 90 ps | 64, 61, 61, 81 ps | 88 s |
| E12 | as E11, runs A and B | tt | 0.310 ns | 69 ps | 48, 46, 46, 63 ps | 169 s |
| E13 | dummy inverter on inn replaced by 18 fF | tt | 0.311 ns | 64 ps | 48, 46, 46, 63 ps | 104 s |
| E15 | as E13, runs A and B | ss_cold | 0.433 ns | 136 ps | 62, 58, 57, 78 ps | 212 s |

The three inverters of E5 were slower, because each stage waits on the slow
ramp of the one before it. The CML stage grew from 40 to 49 ps at ss with
the 1.1 kOhm loads of E8. E12 drew 1.43 mW of converter and TSPC power at
tt, of which the dummy inverter on inn took 0.25 mW (E13, 1.18 mW). The
figures of the cells as committed are in the table below.

Cells of commit 17786db,
with `signoff sim signoff/olas.toml divider --corner C` (tt, ss, ff) and
`signoff sim benches/crossings.toml divider --corner X` (crossings):

| point | delay at 4.0 / 4.6 GHz | before | CPU |
|---|---|---|---|
| tt | 0.308 / 0.310 ns | 0.484 ns | 190 s |
| ss | 0.406 / 0.411 ns | 0.641 ns | 182 s |
| ff | 0.233 / 0.235 ns | 0.366 ns | 210 s |
| ss_cold | 0.434 / 0.473 ns | 0.661 ns | 201 s |
| ss_rc_low | 0.385 / 0.391 ns | 0.618 ns | 184 s |
| ff_hot_low | 0.285 / 0.288 ns | 0.451 ns | 170 s |
| ff_rc_high | 0.249 / 0.251 ns | 0.380 ns | 204 s |

The worst is 0.473 ns, at ss_cold and 4.6 GHz. The delay at tt is 176 ps
shorter than before, which the model and the loop bench take from the
divider at each point.


At ss and ss_cold run A reads a ratio of 31.999 with these cells (note on
the divider's ratio in run A).

**Withdrawn in the loop.** The sign-off rehearsal at f62aa06 ran the whole
loop on these cells. Run 0's static offset moved from +0.74 / +0.81 /
−1.32 ps (tt / ss / ff, rehearsal at 30e4771) to +16.8 / +24.2 / +8.6 ps,
because the PFD's up-reset trim was set against the slower fb edge of the
old TSPC stage. Run T at tt did not settle to it: fb minus ref fell from
+47 to +19 ps in 22 cycles, rose again to +26 ps by cycle 38 and was still
at +22.4 ps after 70 cycles, so the lock error read 8.11 ps against run 0
(limit 5 ps). The same run with the old cells (801defe) fell monotonically
to within 1.2 ps. The rise after cycle 22 is what the divider's own ratio
in run A shows (note on the divider's ratio in run A): the converter's
delay keeps moving for hundreds of ns after the divider starts, and the
loop tracks it. The cells of 665f22a are back, with their delay at ss
(0.641 ns) and their CML power at ff (3.17 mW) open.

| attempt | cells | result |
|---|---|---|
| 1 | E1-E6: inverter converter, block deck | 0.527-0.610 ns at ss_cold |
| 2 | E8-E15 and 17786db: with 12 CML units and faster TSPC stages, block deck at every corner and crossing | 0.233-0.473 ns, CML 1.78-2.79 mW |
| 3 | 17786db in the whole loop (sign-off rehearsal at f62aa06) | loop_lock 8.11 ps at tt, static offset +24.2 ps at ss: withdrawn |

A converter whose bias settles within the first fb cycles (a shorter
feedback resistor with a smaller coupling capacitor, which was not tried)
and a PFD trim set on the new fb edge would both be needed.

