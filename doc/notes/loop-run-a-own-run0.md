# Loop: run A judged against its own extrapolation, 6-7 ps from a run 0 of its fb edge

**Seen.** Run A (behavioural VCO and divider fitted at the corner,
transistor bias, PFD, pump and filter) was judged against its own final
value, extrapolated from its last two 20-cycle windows and the model's
slowest mode. Near the hump of the slow tail the two windows agree, so the
estimate stops moving while the run has not. Fed the model's own response
at tt (30 ps, 70 cycles) it reads 0.66 ps where the true distance is
3.81 ps (the design review, R-25). A run 0 made with run A's fb edge found
zero charge at 9.2 ps at ss, while run A ended at 15.3-15.5 ps, so judged
against it the row would read 6.3 ps (the design review, R-40).

**Cause.** The 9.2 ps run 0 was not run A's circuit. With C1's node held,
vctrl carried the filter's C2 (0.5 pF and the wire) and not the VCO's
varactors, which run A's behavioural VCO puts on vctrl as the measured
C(vctrl) (1.12 pF at ss). Each pump pulse then swings vctrl about three
times as far, and the pump's up and down charges no longer balance at the
same offset. With the load in place, the zero-charge offset of run A's deck
is where run A ends.

**Attempts.** Each run-0 row is run A's own run 0 (below) as the bench's
functions at 6c3086d write it, run by hand in the branch's worktree, one
ngspice thread, run A's step and tolerances, changed only as the row says,
at the preset of the corner (ss: code 3, lock vctrl 0.704 V, C(vctrl) 1.12 pF, divider delay
0.622 ns; ff: code 7, 0.795 V, 1.32 pF, 0.349 ns). Schematic, behavioural
VCO and divider.

| attempt | what | corner | zero-charge offset | CPU |
|---|---|---|---|---|
| 1 | run A's own deck, C1 held at the lock vctrl, fb at exactly 4.00 GHz / 32 moved by a DC source, the pump's charge at out and c1 | ss | +16.07 ps | 107 s |
| 1 | as 1 | ff | +3.81 ps | 125 s |
| 2 | as 1 without the VCO's load on vctrl | ss | +9.17 ps | 118 s |
| 3 | as 1 with run 0's 56 ps reference stimulus in place of run A's 220 ps | ss | +16.11 ps | 121 s |

The pump's c1 pin carries 1.0 aC a cycle at ss (0.12 nA), worth 0.01 ps,
so the charge that a held C1 hides is not the gap. Attempt 2 gives the
review's 9.2 ps, so the gap is the missing vctrl load. The reference's
stimulus edge moves nothing (attempt 3).

The other candidates were taken from run A itself, started exactly at its
run 0's offset (the bench's run_a at 6c3086d called by hand with a phase
error of 0, as the development option OLAS_RUN_A_ERROR_PS = 0 runs it,
about 8 CPU-minutes each, read from the process table):

| corner | run 0 of run A | first pair | largest distance, 80 cycles | last 20 cycles: largest, mean | mean vctrl, last 20 cycles |
|---|---|---|---|---|---|
| ss | +16.07 ps | +16.00 ps | 0.51 ps | 0.24 ps, +0.05 ps | 0.70387 V (lock 0.70388 V) |
| ff | +3.81 ps | +3.85 ps | 0.15 ps | 0.15 ps, −0.08 ps | 0.79492 V (lock 0.79493 V) |

Run A does not drift, its vctrl is the lock vctrl that run 0 holds C1 at,
so the behavioural VCO's frequency there is exactly 4.00 GHz, and the pump's
charge at run A's vctrl is what run 0 counts.

**Fix.** Run A has its own run 0, built from run A's own deck: the loop is
opened by holding C1's node at the lock vctrl, the behavioural VCO runs at
exactly 32 x 125 MHz with its vctrl load kept (k1 = k2 = 0) and its fb is
moved by a DC source on a new pin of olas_vcodiv_bhv (1 V a ps), the charge
a cycle is the pump's at both its pins, and the zero is searched as in run
0. Run A is placed 30 ps beyond that offset and lock_err_ps is its largest
distance from it over the last 20 cycles. Fed the model's response at tt
(30 ps, 70 cycles, pump balanced or 3 % apart) this judge reads the true
distance, 3.81 ps when balanced (tests/test_loop_run_a.py).

**Result.** `signoff sim signoff/olas.toml loop --corner ss` and `--corner
ff` at 6c3086d in the branch's worktree, two workers, load average 8 to 11
on 8 hardware threads. Schematic, behavioural VCO and divider in run A.

| figure | ss 125 °C | ff −40 °C |
|---|---|---|
| run A's run 0 (static_offset_run_a_ps) | +16.07 ps | +3.81 ps |
| first pair | +46.03 ps | +33.85 ps |
| lock_err_ps, against run A's run 0 | 1.62 ps | 2.87 ps |
| mean of the last 20 cycles, from run A's run 0 | −1.41 ps | −2.29 ps |
| the run's own final estimate, from run A's run 0 | +0.18 ps | −0.66 ps |
| settle_us | 0.096 | 0.104 |
| CPU of run A's run 0, run A, the bench | 98 s, 347 s, 1011 s | 99 s, 350 s, 1117 s |

Both runs undershoot their run 0 (−3.3 ps at cycle 25 at ss, −4.3 ps at
cycle 35 at ff) and come back on the loop's slow mode, so the last 20 cycles
sit 1.4 and 2.3 ps short of it. The run's own estimate put its end 0.18 and
0.66 ps from run 0, and it is printed, not judged. The model's phase
transient at the blocks the same runs measured (ss: Icp 111.3 µA, R
11.50 kΩ, C1 61.2 pF, C2 0.60 + 1.12 pF, Kvco 396 MHz/V, divider 0.622 ns;
ff: 176.5 µA, 8.03 kΩ, 48.2 pF, 0.47 + 1.32 pF, 271 MHz/V, 0.349 ns; t_on
taken as 0.4 ns) undershoots to −2.45 ps at cycle 30 and −4.28 ps at cycle
39 and reads 1.72 and 3.20 ps at cycle 80, so run A settles as the model
does and the row passes on the loop's own settling. At ss the bench
exited 1 after every figure was printed, because run B's first pair landed
at +251.9 ps where it was placed at +0.8 ps (pending loop_run_b_placement),
so signoff recorded no ss value for the row; at ff the row was met at
2.87 ps.

**Left alone.** The transistor loop's run 0 holds C1 the same way and has no
varactor load on vctrl either. Its deck at 6c3086d, run by hand through the
bench's functions with C(vctrl) added at vctrl as a capacitor, moves by 4.5
to 7.1 ps:

| corner | run 0 as the bench runs it | with C(vctrl) on vctrl | C(vctrl) |
|---|---|---|---|
| tt | +0.74 ps (by hand) | +5.25 ps | 1.21 pF |
| ss | +0.81 ps (bench, ss, 6c3086d) | +7.95 ps | 1.12 pF |
| ff | −1.32 ps (bench, ff, 6c3086d) | +3.02 ps | 1.32 pF |

Runs T and B are placed from that run 0 and run T is judged against it, so
its deck should carry the VCO's load as run A's does. That deck was not
changed here.
