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
ramp keeps the timer in reset until `quiet` is high again. After the ramp,
the 4 pF capacitor's current dies away through the sense diode, and
`quiet` is pulled up by two V/R units of about 0.1 µA each through 0.1 pF
and the gates it drives. The wait is longest where the V/R current is
lowest (ss) and shortest where it is highest (ff), which fits that pull-up.
The bench does not print `quiet`, so this is read from the netlist and the
spread, not from a waveform.

**Proposed fix.** Release `quiet` faster once the ramp has stopped: a
pull-up of some tens of units that is switched on only while the sense
diode carries less than one unit, keeping the 2:1 ratio while the supply
still rises. The timer's own 50 ns then sets the delay after the ramp. The
detector must still catch the 1 µs and 20 µs ramps at every point, and the
case of a supply slower than 0.03 V/µs stays with the chip's reset.
