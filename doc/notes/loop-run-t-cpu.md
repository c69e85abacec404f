# Loop: run T over its 30 CPU-minutes

**Seen.** Run T (the whole transistor loop at tt) had a budget of 30
CPU-minutes and took over 58 with 100 cycles at 5 ps steps on a loaded
machine (note loop-bench-time-out), so the sign-off did not run it.

**Cause.** The whole deck costs about 3 CPU-s a simulated ns at 5 ps steps
with the machine half busy, and more at full load. Device evaluation takes
two thirds of it (transient load time 78.5 s of 116 s in the 40 ns run
below), at about 3.6 Newton iterations a time point. The step sets the number
of time points, and the solver hardly matters.

**Attempts.** Copies of run T's open-loop deck at tt (code 4, pump off),
three side by side in a scratch folder with other runs on the machine (load
average 3 to 6 on 8 hardware threads). CPU counts the operating point and
the model load (about 12 s).

| deck | max step | CPU-s | time points | iterations | tank |
|---|---|---|---|---|---|
| 80 ns, vctrl 0.599 V | 5 ps | 258 | | | 3999.90 MHz |
| 80 ns, vctrl 0.599 V | 8 ps | 200 | | | 3994.02 MHz |
| 80 ns, vctrl 0.599 V | 10 ps | 186 | | | 3989.08 MHz |
| 40 ns | 5 ps | 128.5 | 8009 | 28676 | |
| 40 ns | 10 ps | 100.8 | 5109 (766 rejected) | 19837 | |
| 40 ns, `.option klu` | 5 ps | 127.6 | 8009 | 28675 | |

- KLU gives nothing on this deck (note loop-klu-slow).
- 10 ps steps cut the CPU a ns by about a quarter (2.2 against 2.9 CPU-s a
  ns past the operating point). Trapezoidal integration at 25 points a tank
  cycle runs the tank 0.27 % slow, which the two seed runs take out because
  they run at the same step as run T. Run 0 already runs at 10 ps.
- The run's length follows the model's step response (30 ps leaves 2.6 ps
  after 100 cycles with the fit's Kvco, 2.1 ps with the whole deck's).

Whole runs (`signoff sim signoff/olas.toml loop --corner tt` in clean
clones of the branch, two workers, load average 6 to 11 on 8 hardware
threads):

| run T | commit | CPU of run T | seed runs | lock error against run 0 |
|---|---|---|---|---|
| 5 ps, 100 cycles, closed with en_cp (kick) | 80fbf97 | over 3480 s, stopped | about 720 s | none |
| 10 ps, 100 cycles, started settled | 3720e6e | 1874 s | 392 s | 0.83 ps |
| 10 ps, 80 cycles, started settled | 61de075 | 1561 s | 562 s | 0.32 ps |

The 100-cycle run read 0.31 ps against run 0 at cycle 80, and its own final
estimate did not move after cycle 80 (−1.64 ps at 80, −1.63 ps at 100).

**Fix.** Run T and its seed runs take 10 ps steps, and run T starts settled
(note loop-pump-enable-delay), 80 cycles after the first pair. Run T alone
then fits its 30 CPU-minutes with 13 % to spare at this load, but with its
two seed runs it needs 35 CPU-minutes.

**Later attempts.** In the sign-off rehearsal at 30e4771 (8 busy hardware
threads) run T took 1782 CPU-s and its seeds 426. The six fb flops then
became one copy at m=6 (note loop-run-a-cpu), which every whole-loop deck
carries. Runs with `signoff sim signoff/olas.toml loop --corner tt` in the
branch's worktree or a clean clone, beside other work (load average 5 to 7
on 8 hardware threads):

| run T | commit | CPU of run T | seed runs | lock error against run 0 | own final estimate |
|---|---|---|---|---|---|
| 80 cycles, six flops (rehearsal) | 30e4771 | 1782 s | 426 s | 17.80 ps (first pair misplaced) | |
| 80 cycles, six flops, two workers | 93c246a | 1257 s | 401 s | 1.32 ps | +2.34 ps |
| 80 cycles, one flop copy, two workers | 012b9c8 | 1333 s | 334 s | 1.31 ps | +2.33 ps |
| 70 cycles, one flop copy, one worker | 801defe | 887 s | 279 s | 1.19 ps | +2.38 ps |

With the flop copy the seed runs took 334 CPU-s against 401, but run T
stayed above the 1257 CPU-s it took on the lighter machine of the 93c246a
rerun, so the load hides what the copy saves there. In the 012b9c8 run the offset
stayed within 1.4 ps of run 0's (+0.74 ps) from cycle 30 on and crept
towards its own final estimate, which read −1.21, +1.05, +2.05, +2.40, +2.37
and +2.33 ps when cut at cycles 55, 60, 65, 70, 75 and 81. Cut at cycle 70,
the run read 1.19 ps against run 0. Because the offset still creeps, a
shorter run reads slightly less against run 0, and final_vs_run0_run_t_ps
(1.59 ps at 012b9c8) shows what is left. Run T now runs 70 cycles, the
shortest at which its own estimate had come to rest.

At 801defe run T and its seeds took 1166 CPU-s, under the 30 minutes, and
read 1.19 ps against run 0 with its own final estimate at +2.38 ps. That
bench ran its lanes one after the other, so run T had no other run of the
loop bench beside it, where the 012b9c8 run had run B. The rehearsal took
1.4 times the 93c246a rerun's CPU for the same run T, and at that ratio the
1166 CPU-s would be about 1650, so the 30 minutes are met here but not yet
shown under the sign-off's full load.

What else was looked at, from the 012b9c8 run's own files:

- The seed runs' tank was still rising by about 0.03 MHz a ns (3978.0 MHz
  over 50 to 65 ns, 3978.4 MHz over 65 to 80 ns), so a shorter seed window
  would move the seed away from the tank's frequency during run T. It stays.
- fb's first edge came 18.2 ns after the divider's start (25 ns at ss), so
  run T's first transient (36 ns after the start) has about 8 ns to spare,
  1 % of run T.
- Both transients repeat the 42 ns before fb's first edge, about 6 % of
  run T. Starting the second from the first's state was not tried.

Under a whole sign-off's load (rehearsal at f62aa06, `.ci/run` on a clean
clone, 70 cycles) run T took 1071 CPU-s and its seed runs 374 CPU-s, 1445
CPU-s together, within the 30 minutes. That tree had a divider since
withdrawn, which does not change the deck's size.

