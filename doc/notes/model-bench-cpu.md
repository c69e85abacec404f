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
| 6 | the reference from the code table's state (code 8 at vmid, same deck) with the kick near its swing, 60 to 80 ns, by hand on the tree's start-up deck | settled within 1 MHz from 30 ns at tt 27 °C, tt 125 °C, ss −40 °C, ss 125 °C and ff −40 °C (from 20 ns it failed at tt 125 °C, 2.09 MHz off); 28.7 CPU-s for 80 ns at tt 27 °C |
| 7 | `.option trtol=14` on that reference (tt 27 °C, by hand) | 20.5 against 27.7 CPU-s, but the frequency moved by 17.5 MHz as the steps grew; dropped |
| 8 | fixed 20 ps steps (`trtol=1000`) on that reference (tt 27 °C, by hand) | 17.6 against 27.7 CPU-s, frequency 20.5 MHz lower, the trap's phase error at 20 ps; kept for the VCO run and the reference together |
| 9 | attempts 6 (70 ns, read from 30 ns) and 8 in the bench (33735f4) | tt 27 °C: rows the same to every printed digit, first window 0.016 against 0.037 count, start-up 171.6 against 268.2 CPU-s; the runs at the other points are below |
| 10 | the VCO noise estimate at model effort settled for 60 ns at fixed 20 ps steps from the code table's state (note pn-model-effort-gap) | stopped the bench at tt 27 °C on its FM step check; withdrawn |
| 11 | the bias and hold run cut to 300 ns, read on the rehearsal's nine waveforms at 30e4771 | vctrl or c1 moves 1.95 mV in the last 100 ns at ss −40 °C, 1.57 at ss 27 °C and 1.03 at ss 125 °C against the 1 mV limit; 400 ns kept |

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

**Second round.** The bench took 609.7 CPU-s at tt 27 °C at 665f22a
(`signoff sim signoff/olas.toml model --corner tt --at temp=27`, load
average 5 to 7 on 8 hardware threads): code table 71.0, VCO points 52.1,
pump and filter 30.9, divider 27.9, start-up 268.2, VCO noise 151.3 and
model 7.6 s. By the file times of that run the start-up deck split into
the bias and hold run (23 s), the VCO run (168 s) and the reference from
rest (78 s).

The VCO run wrote 25 562 time points where its 20 ps steps give 21 050,
and the reference 9 155 for 6 000. The truncation control chose the
step, not the 20 ps limit: at tt 27 °C the median step in the first
window was 15 ps, and at ff −40 °C 10.7 ps (38 002 points in the
rehearsal at 30e4771). The count error is a difference of two runs'
frequencies, and the trap's phase error (about 1 % at these steps)
cancels in it only where both runs take the same steps. With fixed
steps it cancels by construction, and the runs cost less. A looser
truncation control (attempt 7) kept the coupling of step and frequency,
so it was dropped.

The reference from rest spent 80 ns on its amplitude overshoot. From the
code table's state only the varactor bias and the hold's few mV of vctrl
are left to settle, and 30 ns is enough at every point tried (attempt 6).
It reads about 1 MHz above the start from rest at tt 27 °C (3793.6
against 3792.9 MHz, both under truncation control) and tt 125 °C
(3804.8 against 3803.8 MHz), because the varactor taps keep the history
of each start. That is the bench's resolution, 0.016 count, and the
first window's count error at tt 27 °C fell from 0.037 to 0.016 count
with both changes.

The start-up deck by hand at tt 27 °C with both changes: bias and hold
21 s, VCO run 148 s (21 700 points), reference 17 s (3 628 points). The
VCO run is left as the largest single run of the bench. Its steps are now
the 20 ps that an earlier note found to be the coarsest usable.

Start-up figures at tt 27 °C, before (665f22a) and after (33735f4):

| figure | before | after |
|---|---|---|
| first_window_count_err | 0.0370 | 0.0157 |
| first_window_tail_mhz | 2.33 | 0.97 |
| f_settled_mhz | 3792.95 | 3773.11 |
| vco_start_ns | 57 | 59 |
| vco_settled_ns | 287 | 249 |
| class_b_amp_v | 0.479 | 0.482 |
| class_c_amp_v | 0.955 | 0.960 |
| ready_ns, hold_ns | 117.5, 114.0 | 117.5, 114.0 |

f_settled_mhz is the trap's frequency at 20 ps steps and is not
comparable between the two. vco_settled_ns moved with the reference,
because the 0.1 % band is drawn around it.

CPU-s by stage in the second round (`signoff sim signoff/olas.toml model
--corner C --at temp=T`, load average 6 to 7 on 8 hardware threads):

| point | tree | code table | VCO points | pump | divider | start-up | VCO noise | model | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 665f22a | 71.0 | 52.1 | 30.9 | 27.9 | 268.2 | 151.3 | 7.6 | 609.7 |
| tt 27 °C | 33735f4 | 71.4 | 51.3 | 29.8 | 20.8 | 171.6 | 145.1 | 4.5 | 495.5 |
| ss 125 °C | 30e4771 (rehearsal) | 74.2 | 58.3 | 26.1 | 20.4 | 159.2 | 134.7 | 4.7 | 478.8 |
| ss 125 °C | 33735f4 | 58.5 | 47.4 | 25.5 | 22.0 | 163.1 | 142.5 | 5.3 | 465.3 |
| tt 125 °C | cc9f98b (attempt 5, light machine) | 52.2 | 35.6 | 15.1 | 12.0 | 158.3 | 89.9 | 4.6 | 368.2 |
| tt 125 °C | 33735f4 | 86.9 | 50.8 | 26.4 | 22.6 | 161.2 | 133.4 | 4.4 | 486.5 |
| ff −40 °C | 30e4771 (rehearsal) | 129.1 | 62.1 | 31.1 | 24.5 | 386.3 | 168.2 | 6.3 | 808.4 |
| ff −40 °C | 33735f4 | 117.1 | 68.9 | 35.9 | 23.4 | 177.7 | 160.7 | 4.7 | 589.1 |

The load moved the unchanged stages by up to 70 % between these runs
(the code table at tt 125 °C), so the time points of the start-up's runs
are the better measure:

| point | tree | VCO run | reference | first window (count) | tail (MHz) | VCO settled (ns) |
|---|---|---|---|---|---|---|
| tt 27 °C | 665f22a | 25 562 | 9 155 (from rest, 120 ns) | 0.037 | 2.33 | 287 |
| tt 27 °C | 33735f4 | 21 700 | 3 628 | 0.016 | 0.97 | 249 |
| ss 125 °C | 30e4771 | 22 608 | 2 901 (from the VCO run's state, 50 ns) | 0.033 | 2.06 | 285 |
| ss 125 °C | 33735f4 | 21 700 | 3 628 | 0.031 | 1.90 | 85 |
| tt 125 °C | cc9f98b | 24 640 | 8 651 (from rest, 120 ns) | 0.074 | 4.71 | 289 |
| tt 125 °C | 33735f4 | 21 700 | 3 628 | 0.024 | 1.50 | 59 |
| ff −40 °C | 30e4771 | 38 002 | 4 707 (from the VCO run's state, 50 ns) | 0.017 | 1.05 | 51 |
| ff −40 °C | 33735f4 | 21 700 | 3 628 | 0.007 | 0.45 | 261 |

At ss 125 °C and tt 125 °C every 10 ns bin of the new run from the VCO's
start lay within 0.1 % of the reference, so vco_settled_ns reads the
start itself (85 and 59 ns). Before, a bin a few MHz outside that band
set it near 285 ns. At ff −40 °C it moved the other way, from 51 to
261 ns. The figure follows the reference by about a MHz at the band's
edge, and is printed, not judged by a row. bw, peaking, jitter and lock
are the same to every printed digit as the tree before at all four
points, and the settling checks passed at each, tt 125 °C included. The
start-up deck falls most where the truncation control had cut the steps
most, at ff −40 °C from 386 to 178 CPU-s. The bench stays over the
250 to 300 CPU-s a point that the CI budget needs: the VCO run (about
150 s) and the VCO noise estimate (about 145 s) are what remain.

**Two lanes and a code table in waves (the design review, R-42).** After
the code table the bench runs two lanes of one ngspice process each: the
start-up deck, then the pump and the divider; the lock points, then the
VCO noise. The code table runs only the codes that the search at either
frequency can ask for with floor or ceiling counts, in waves, then the
neighbours that the landing bounds need: 8 codes in 4 waves at each tt
point. The start-up's VCO run ends 100 ns after the first window, which
now opens at 289 ns instead of 321 ns as the logic times it (the design
review, R-37). In the same change the VCO points read from 20 to 30 ns
after their kick, and the pump deck gained two phase runs of six cycles
(notes model-vco-point-settling and model-pump-phase-gain), which cost
more than the lanes and waves save in CPU:

| point | tree | cpu_s | wall (s) |
|---|---|---|---|
| tt 27 °C | d41d3aa | 285.8 | 362 |
| tt 27 °C | e78ae90 | 347.5 | 229 |
| tt −40 °C | e78ae90 | 418.0 | 390 |
| tt 125 °C | e78ae90 | 366.6 | 215 |
| ss 125 °C | e78ae90 | 376.6 | 255 |
| ff −40 °C | e78ae90 | 455.5 | 318 |

From `signoff sim signoff/olas.toml model --corner tt` (schematic), and
`--corner ss --at temp=125` and `--corner ff --at temp=-40` for the last
two rows,
with the machine's load near 8 on 8 cores. The lanes overlap the
start-up deck with the lock points and the VCO noise, so a point takes
about two thirds of its former wall time; tt −40 °C ran while the load
rose.
