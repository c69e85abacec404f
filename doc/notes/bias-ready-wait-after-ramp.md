# bias: ready comes microseconds after a supply ramp (not mended)

**Seen.** Bench `bias`, cases B and C (supply ramped from 0 in 1 µs and in
20 µs, en tied to the supply), cells of commit 6c8dd08: ready rises 3.5 to
7.6 µs after the 1 µs ramp ends and 2.3 to 5.7 µs after the 20 µs ramp
ends (`signoff sim signoff/olas.toml bias --corner C` at tt, ss, ff, and
`signoff sim benches/crossings.toml bias --corner X` at the four
crossings). The currents are within 2 % of final before the ramp ends, and
ready rises at the full supply. The budget is ready within 400 ns of en
from any supply ramp (Olas blocks, Budgets). From an en step on a steady
supply ready comes in 85 to 203 ns.

| point | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| after the 1 µs ramp, µs | 5.19 | 7.63 | 3.54 | 6.13 | 4.39 | 5.81 | 4.74 |
| after the 20 µs ramp, µs | 3.66 | 5.70 | 2.34 | 4.54 | 2.83 | 4.27 | 3.16 |

**Cause.** The supply-ramp detector of the note on ready during a supply
ramp keeps the timer in reset until `quiet` is high again. A development
deck cut from the bias bench (cases B and C, tt, `quiet`, `sr` and `vrf`
saved) shows two slow steps after the 1 µs ramp. First the sense node `sr`
must fall from 0.99 V, where the diode carried the ramp's 7 µA, to about
0.59 V, where its twin carries two units: 4 pF discharged by a diode whose
excess current shrinks to a fraction of 0.1 µA takes 3.5 µs, and `vrf`
still lags vdd by 0.28 V when the ramp ends. Then `quiet` climbs through
0.1 pF on what the two units have left over the twin, 4 to 6.2 µs. Both
scale with the V/R unit, so ss waits longest and ff least.

A diode sense cannot do much better. The tail of its recovery is about
C·nVt/I for a unit I over the ramp capacitor C, which is nVt divided by
the slowest ramp it must catch (35 mV over 0.03 V/µs, about 1 µs at best).
A faster release needs a sense node held at low impedance, so that the
capacitor's current stops with the ramp.

**Attempts.** Development decks cut from the bias bench (cases A, B and C,
the detector's nodes saved), one ngspice thread; the cells were copies,
and none of these was landed.

| # | what | run | ready after the 1 µs / 20 µs ramp | other result |
|---|---|---|---|---|
| 1 | Rramp 50 to 10 kOhm, diode sense kept | dev deck, tt | 4.50 / 3.36 µs (5.19 / 3.66 before) | `sr` still takes 3.5 µs to recover |
| 2 | sense node held by a flipped follower: a common-gate nfet_01v8_lvt at one unit into `sr`, the sink's gate on its drain, twin against three units; Rramp 10 kOhm, sink w = 2, l = 8 | dev deck, tt | 1 µs ramp: ready 89 ns before the ramp ended; 20 µs ramp: ready 8.2 µs before it ended | `sr` charges toward vdd while the units are off below about 1 V, then the loop discharges it and undershoots |
| 3 | as 2, with a clamp diode on `sr` (nfet_01v8_lvt w = 1, l = 1) and its twin on `quiet`, the sink w = 1, l = 2, a latch that holds `quiet` high once ready is up, Rramp 10 to 30 kOhm | dev deck, tt and ss 125 °C | tt: 591 / 398 ns with 20 kOhm; with 10 and 15 kOhm ready rises about 8 µs before the 20 µs ramp ends; ss 125 °C, 20 kOhm: 918 / 550 ns | at ss 125 °C ready falls 62 ns after it rises on the en step; without the latch it fell at tt too (rise at 112 ns, fall at 306 ns) |

The follower's loop has two poles at a 0.1 µA unit, 4 pF at `sr` and the
sink's gate, and the resistor in series with the capacitor is its only
zero, so a resistor small enough for a fast release leaves the loop
ringing when it comes alive partway up the ramp. Best figure, still the
landed detector: 2.3 to 7.6 µs after the ramp (table above).

**Next.** A current-mode sense with more bias current in the common-gate
device (a few units, its twin against the same bias plus two units) moves
the loop's second pole up, and the comparison then depends on the match of
two mirrors of equal size. The detector must still catch both ramps at
every point, and a supply slower than 0.03 V/µs stays with the chip's reset.
