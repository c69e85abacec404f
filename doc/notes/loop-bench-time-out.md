# Loop bench: every corner stopped at the 75-minute time-out

**Seen.** `signoff sim signoff/olas.toml loop` at tt (80fbf97, two workers),
ss (81b6102, one worker) and ff (80fbf97, one worker), run side by side on a
machine whose load average stayed near 8 on its 8 hardware threads. signoff
stopped each bench at 75 minutes, so none printed a figure:

| corner | last run | its CPU when stopped |
|---|---|---|
| tt | run T (100 cycles) | about 58 CPU-minutes |
| ss | run A (375 cycles) | about 49 CPU-minutes |
| ff | run A (375 cycles) | about 38 CPU-minutes |

**Cause.** The decks cost two to four times the CPU recorded in the notes
loop-klu-slow and loop-run-a-coincident-edges (1.25 CPU-s a ns for the whole
deck, 1063 s for 2 µs of run A): an open-loop copy of run T's deck took
3.3 CPU-s a ns, and the two open-loop runs about 4.5, with every hardware
thread busy. With one worker the bench also runs its lanes one after the
other, so at ss and ff run A waits for runs 0 and B.

**Fix.** The sign-off no longer runs T and A: the bench runs the blocks,
run 0 and run B at every corner (count_err, step_gap_pct, power and the
static offset) under a 50-minute time-out, and runs T and A only with
`OLAS_LOOP_FULL=1`, which `make loop CORNER=c` sets. Rows loop_lock and
loop_lock_corners stay open until run T fits the sign-off run. The CPU of
every run is printed only when the bench ends, so a run stopped by the
time-out leaves its CPU to be read from the process table, as here.

The settling runs have since come back into the sign-off: they start with
the pump settled, run T takes 10 ps steps and 80 cycles, and run A 130
cycles (note loop-run-t-cpu).
