# Loop: run A over its CPU at ss and ff

**Seen.** In the sign-off rehearsal at 30e4771 run A (behavioural VCO and
divider, transistor bias, PFD, pump and filter, 130 cycles at 40 ps largest
step, trtol=1 and chgtol=1e-16) took 1335 CPU-s at ss and 1458 at ff, about
as much a time point as the whole transistor loop. With run B and run 0
the bench took 3014 and 3356 CPU-s there, against about 1200 aimed at.

**Cause.** The tolerances set the number of time points, and the fb flops
a third of the cost of each.

- The rehearsal's ss run had 64416 time points in 1.075 µs. Over the closed
  cycles, 57 % lie in the 2.5 ns from the reference stimulus's rising edge
  to 2 ns after the pair reaches the PFD, 15 % around the falling edges at
  the half period, and 28 % in the rest of the cycle, where the step sits at
  its 40 ps ceiling. Nothing runs between the edges, so the bias cell's
  loops do not hold the step down.
- Tightening chgtol to 1e-16 doubles the accepted points and adds a third
  as many rejected ones. trtol=1 alone costs little.
- The six fb flops (the logic's counter and watchdog, 168 devices) took
  about 40 % of the matrix load time. They share clock, data, reset and
  supply and drive nothing, so they move together.

**Attempts.** Copies of the rehearsal's run A decks in a scratch folder, run
side by side two at a time with other work on the machine (load average 5
to 7 on 8 hardware threads). The short runs stop 16 cycles after the pair
(163 ns, ss).

| deck | accepted | rejected | iterations | load time | CPU-s |
|---|---|---|---|---|---|
| as the bench, 163 ns | 9442 | 3035 | 40390 | 114 s | 155 |
| default tolerances, 163 ns | 4086 | 0 | 14763 | 38.5 s | 53 |
| trtol=1 only, 163 ns | 4373 | 391 | 17064 | 52.1 s | 67 |
| flops replaced by 11 fF, 163 ns | 9403 | 3050 | 39984 | 68.4 s | 94 |
| one flop copy at m=6, 163 ns | 9449 | 3086 | 40336 | 90.5 s | 118 |

The last two rows ran beside other decks, so only their time points are
comparable. Full 130-cycle copies with the single flop copy, against the
rehearsal's own runs (trtol=1, chgtol=1e-16, six flops):

| tolerances | corner | CPU-s | lock_err against own final | largest move a cycle, last 40 |
|---|---|---|---|---|
| trtol=1, chgtol=1e-16 (rehearsal) | ss | 1335 | 0.54 ps | 0.25 ps |
| trtol=1, chgtol=1e-16 (rehearsal) | ff | 1458 | 0.59 ps | 0.09 ps |
| trtol=1 | ss | 332 | 4.76 ps | 6.13 ps |
| chgtol=1e-16 | ss | 414 | 4.41 ps | 3.72 ps |
| chgtol=1e-16 | ff | 447 | 10.41 ps | 11.50 ps |
| gear, default tolerances | ff | 344 | 3.75 ps | 6.14 ps |

Every looser setting brought back the cycle-to-cycle bounce of note
loop-run-a-coincident-edges, and gear settled 11 ps away from the trapezoidal
run. The tolerances stay.

The rehearsal's offsets, cut at fewer cycles and judged as the bench judges
them (tail_run_a_cycles 79.3 at ss and 34.4 at ff from the model at the
corner's parameters):

| cycles | ss lock_err | ss left | ff lock_err | ff left |
|---|---|---|---|---|
| 60 | 1.92 ps | +1.77 ps | 0.55 ps | −0.03 ps |
| 70 | 1.36 ps | +1.22 ps | 1.77 ps | +1.21 ps |
| 80 | 0.72 ps | +0.58 ps | 1.84 ps | +1.36 ps |
| 100 | 0.70 ps | +0.62 ps | 1.28 ps | +0.97 ps |
| 130 | 0.54 ps | +0.45 ps | 0.59 ps | +0.45 ps |

At 60 cycles the ss figure leans on an extrapolation of 1.8 ps, so 80 is
the shortest length kept.

**Fix.** Every deck with the fb load (runs 0, T, A and B and T's seeds)
carries the six flops as one copy of the kit's dfrtp_1 with every device at
m=6. An m=6 on the cell's own instance line is not passed down to the kit's
devices (the supply charge of one flop came out), so the copy puts it on each
device line. Six flops and the copy gave the same clock-pin crossings and
supply charge to all printed digits (ss, 300 Ω drive, 100 ps edges), and a
test compares them. Run A runs 80 cycles after the first pair.

**Result.** `signoff sim signoff/olas.toml loop --corner ss|ff` in clean
clones at 012b9c8, one worker each, side by side (load average 5 to 7):

| corner | run A | lock_err against own final | run B | run 0 | blocks | bench |
|---|---|---|---|---|---|---|
| ss | 524 s | 0.85 ps | 449 s | 175 s | 199 s | 1347 s |
| ff | 542 s | 1.81 ps | 570 s | 213 s | 337 s | 1663 s |

The rehearsal had 1335 and 1458 s for run A and 3014 and 3356 s for the
bench. Both corners are still over 1200 CPU-s. Run B (10 ps steps, two
transients of 92 and about 175 ns) is now as large as run A, and its length is
held by step_gap_pct, whose largest gap fell 8 to 10 cycles after the step
in the rehearsal (12 cycles are run).
