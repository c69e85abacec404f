# Model bench: CPU over its budget

**Seen.** The model bench took 573 to 935 CPU-s a point in the sign-off
rehearsal against a budget of 480 s. Rerun here at tt 27 °C on the tree
before this change, it took 626 s, of which the start-up deck took 306 s,
the VCO noise estimate 149 s and the code table 74 s.

**Cause.** Most of the time is spent in transient steps, not in loading
models: a deck with the corner's header and cells and one resistor takes
0.4 CPU-s. The start-up deck runs the bias for 600 ns at 0.5 ns steps
(29 CPU-s alone at tt 27 °C), the VCO from en for 441 ns at 20 ps and a
reference VCO for 120 ns at 20 ps. The settled-state measurement of the
VCO (note on the VCO read at twice its swing) added a settling run of
80 ns at 12.5 ps to each lock point.

**Fix.** Each change was checked against the runs it replaces.

- The lock points start from the code table's settled state (code 8,
  vmid) with the code's frequency from the table for the kick, as the vco
  bench's Kvco points do, so they need no settling run of their own. At
  tt 27 °C this gave 273.5 / 316.6 MHz/V against 274.0 / 322.0 from their
  own settling runs (same codes and vctrl).
- The start-up's reference run started from the loops' state at the end
  of the VCO run with the tank kicked near its swing, and was read from 20
  to 50 ns instead of from rest over 80 to 120 ns. At tt 27 °C it read
  3793.55 MHz against 3793.03 MHz, 0.008 count over the first window. In
  the sign-off rehearsal at 30e4771 it failed at tt 125 °C: its 10 ns bins
  from 20 ns lay 1.68, −0.43 and −0.74 MHz off their fit, so the bench's
  settling check stopped the point. The reference runs from rest over 80
  to 120 ns again (attempt 4).
- The VCO run ends 100 ns after the first window opens instead of 120 ns.
  Reading the rehearsal's nine start-up waveforms only up to that time
  changed the first window's count error by at most 0.003 count and left
  the settled flag and the settling time unchanged at every point. At
  80 ns ss −40 °C changed class, so 100 ns is kept.
- The bias and hold run is 400 ns instead of 600 ns. On the rehearsal's
  nine runs cut at 400 ns, vctrl and c1 move at most 0.01 mV over the last
  100 ns (the limit is 1 mV), and hold and vctrl at hold are unchanged
  within 0.01 mV.

| attempt | change | result |
|---|---|---|
| 1 | `.option klu` on the code table deck (tt 27 °C) | 136 CPU-s against 86 s with the default solver, same frequencies within 0.2 kHz; dropped |
| 2 | `.option klu` on the bias and hold run | 28.8 against 28.8 CPU-s; dropped |
| 3 | the four changes above | the figures below |
| 4 | the reference from the VCO run's final state withdrawn (sign-off rehearsal at 30e4771: not settled at tt 125 °C) | tt 125 °C at 8d88608 (`signoff sim`, loaded machine): settled reference 3803.81 MHz, first window's count error 0.077, bw 3.11 / 3.33 MHz, peaking 0.91 / 0.93 dB, jitter 0.412 ps, lock 7.94 / 8.14 µs; start-up 366.6 CPU-s, bench 823.6 CPU-s |
| 5 | the start-up deck's .ic of the loops' state at its own operating point removed (left by attempt 4, no effect) | tt 125 °C at cc9f98b (`signoff sim`, light machine): bw, peaking, jitter and lock the same to every printed digit as attempt 4; 368 CPU-s |

CPU-s by stage, `signoff sim signoff/olas.toml model --corner C --at
temp=T`. Every run shared the machine with other benches (load average 6
to 7 on 8 hardware threads), and the stages that did not change (pump and
filter, divider, VCO noise) moved by up to 40 % between runs, so only
large differences are real. Counted in fixed transient steps, which the
load does not change, the start-up deck falls from 29 250 to 24 350, the
lock points from 25 600 with the VCO fix to 12 800 (as many as before it),
and the code table from 16 000 before the fix to 15 360.

| point | tree | code table | VCO points | pump | divider | start-up | VCO noise | model | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | before the VCO fix (3b16d0d) | 73.6 | 51.1 | 19.5 | 20.5 | 305.9 | 149.4 | 5.3 | 626.0 |
| tt 27 °C | VCO fix (6668602) | 72.3 | 112.3 | 22.5 | 23.9 | 312.1 | 139.3 | 4.7 | 687.8 |
| ss 125 °C | before the VCO fix (3b16d0d) | 76.9 | 53.3 | 23.9 | 26.1 | 239.7 | 182.9 | 6.0 | 609.6 |
| tt 27 °C | this change (674dd96) | 97.9 | 83.9 | 37.1 | 38.2 | 310.3 | 188.8 | 6.2 | 763.5 |
| ss 125 °C | this change (674dd96) | 98.9 | 85.2 | 33.1 | 32.9 | 216.9 | 176.1 | 6.1 | 650.6 |

The two runs of this change ran side by side on a machine busier than for
the runs before it: the pump and filter deck, which did not change, took
37.1 s against 19.5 s. The steps saved (about 17 % of the start-up deck and
half of the lock points) do not show through that spread, and the bench
stays over its budget at both points. The start-up's VCO run (21 050 steps
from en through class B into the first window) and the VCO noise estimate
are what remain.

Figures of the rows, 3.84 / 4.00 GHz, before and after:

| point | tree | bw (MHz) | peaking (dB) | jitter (ps rms) | lock (µs) |
|---|---|---|---|---|---|
| tt 27 °C | 3b16d0d | 2.04 / 2.15 | 1.29 / 1.26 | 0.317 / 0.316 | 7.88 / 7.71 |
| tt 27 °C | 6668602 | 2.66 / 3.17 | 1.10 / 0.98 | 0.358 / 0.360 | 7.98 / 7.78 |
| tt 27 °C | 674dd96 | 2.66 / 3.11 | 1.10 / 0.99 | 0.347 / 0.349 | 7.97 / 7.78 |
| ss 125 °C | 3b16d0d | 2.66 / 2.73 | 0.86 / 0.84 | 0.453 / 0.446 | 9.09 / 8.88 |
| ss 125 °C | 674dd96 | 2.94 / 3.40 | 0.79 / 0.75 | 0.457 / 0.469 | 9.06 / 8.86 |

Every figure is inside its row (bandwidth 1.5 to 4.5 MHz, peaking at most
2 dB, jitter at most 1.5 ps, lock at most 12 µs). The changes at 6668602
come from the VCO fix (Kvco and the chosen codes), and those at 674dd96
from the lock points' shared state.
