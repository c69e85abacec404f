# VCO bench: CPU time over 180 s a point (open)

**Seen.** `signoff sim signoff/olas.toml vco --corner C --at temp=T`, the
bench's own `cpu_s`: 151-209 s a point in the first round with 40 fF
capacitors for the next stages, 305-336 s at tt 27 C once the divider's
CML /2 and the output buffer loaded the tank as transistors.

**Cause.** A time step costs about 2 ms (3-4 Newton iterations of about
0.5 ms), set by the model evaluation of some 240 BSIM4 instances: the
level and core, the bias block, and now the divider's first stage and the
whole output buffer with its 200 fF loads. A 6 ns point at 50 steps a cycle
took 2.5 s, the 100 ns of the start-up 19 s against 9.7 s without the
loads (development profile at tt 27 C with `rusage`). The bench simulates
about 370 ns of start-up and the search's first two counts, 300 ns of
settled runs and drift at 20 steps a cycle, and 52 points at 50 steps a
cycle.

**Attempts.**

| # | what | cpu_s |
|---|---|---|
| 1 | one ngspice process a point (first round) | 151-209 s, 40 fF loads |
| 2 | points read in the 2 ns after their kick (4.5 ns, then 2 ns, against 6 ns); no settling run before the first point | 223-280 s at tt 27, ss 125, ff 125 C with the loads |
| 3 | solver and options on a 6 ns point: KLU or Sparse 2.5 s either way; `reltol` 2e-3 or 3e-3 no faster; device bypass 20 % faster but 54 MHz off | not adopted |

**Where the time goes.** The run folder's file times at tt 27 C (3b16d0d,
`signoff sim signoff/olas.toml vco --corner tt --at temp=27`, 549.6 cpu_s
with four ngspice processes on the machine) split the single process as
follows.

| runs | count | simulated | wall s |
|---|---|---|---|
| model load and start-up (20 steps a cycle) | 1 | 370 ns | 147 |
| code table points (50 steps a cycle) | 48 | 2 ns each | 156 |
| Kvco points | 4 | 2 ns each | 14 |
| settled runs: lock, edge0, edge15 | 3 | 100 ns each | 154 |
| class B (50 steps a cycle) | 1 | 15 ns | 13 |
| reference runs of the start-up's codes | 2 | 16 ns each | 15 |
| drift runs | 3 | 40 ns each | 50 |
| tail impedance (ac) | 1 | | 1 |

A development deck of one table point, cut from the bench's own deck at
tt 27 C with the CPU read from `/proc` between commands, took 0.3 s for
`reset` (ngspice re-reads the whole deck on every reset), 0.7-0.85 s for
the operating point and 1.3 s for the 420 time points of the transient.
The operating point takes 879 iterations because Newton from zero never
converges and dynamic gmin stepping does the work. The settled runs hold
about 9200 time points for 100 ns, so the local truncation error and not
the 12.5 ps limit sets most of their steps.

**Attempts on the runs.**

| # | what | measured | result |
|---|---|---|---|
| 4 | drop table points: cover and overlap read only the window's ends | overlap also takes each code's step from the mean of its three points, and the whole table is written for the logic bench | every point kept |
| 5 | read each point over 0.3-1.6 ns instead of 0.3-2.0 ns | 48 points at tt 27 C (3b16d0d): -1.1 to +14.5 MHz, and 14 points lose the fifth rising crossing | not adopted |
| 6 | operating point options on the table point | `noopiter` 778 iterations, `itl1` 300 or 1000 gave 1079 or 1779, spice3 gmin stepping (4, 10, 20 steps) fails into source stepping at 1136-1186, source stepping alone 1035; the same solution to 6 digits every time | not adopted, at most 0.08 s a run |
| 7 | a transient without `reset`, sources changed by `alter` | the operating point is still solved from the start with gmin stepping (3.4 s against 3.2 s with `reset`), and the note on rerun state shows the wrong start it risks | not adopted |
| 8 | shorter drift runs | drift runs of 3b16d0d at tt 27 C and ss 125 C: the reading over 20-30 ns is 0.2-0.6 MHz off the one over 30-40 ns | 40 ns kept |
| 9 | shorter settled runs | the same runs: the swing of edge15 at ss 125 C still rises 2.5 mV every 10 ns at 90-100 ns, and edge0 there moves 6 mV between the last two windows | 100 ns kept |
| 10 | no breakpoints from the start-up's kick trains in the later runs | 180 extra time points of 9239 in the lock run (2 %), 634 of 33203 in the start-up, where the trains are needed until 200 ns | not adopted, about 1 % of the bench for a change in every settled figure |
| 11 | drift at the corner's own temperature read from the lock run, which is the same transient from the same state | 3939.4755 MHz from both at tt 27 C and 3955.2098 MHz at ss 125 C, waveforms equal sample for sample up to 40 ns | adopted (38dc255) |

The start-up run keeps its 370 ns because the logic's timing sets it: the
first count window opens 320 ns after en and the trial code is read
32 ns after the code change. The class B run and the settled class C run
cannot share a transient, because each starts from the loops' state of its
own class and the class C swing is read 90-100 ns into its run.

**Result.** Runs before (3b16d0d) and after (38dc255) were started side by
side so that both saw the same load from other benches.

| run | tt 27 C cpu_s | ss 125 C cpu_s |
|---|---|---|
| before | 731.3 | 682.9 |
| after | 685.4 | 677.4 |

Every printed figure and the code table came out the same to the last
printed digit at both points, and bank_cover and bank_overlap pass
(467.6 MHz and 266.7 % at tt 27 C, 455.9 MHz and 218.1 % at ss 125 C). The
saving is one 40 ns run, which took 27 s of 766 s at tt 27 C and 26 s
of 707 s at ss 125 C by the file times of the runs before, about 4 % of
the bench. The bench of 3b16d0d read 549.6 cpu_s at tt 27 C with four
ngspice processes on the machine and 731.3 with about ten, so the
machine's load moves the figure more than any change above.

The rest of the time is 61 transients at the resolution the figures use.
The points cannot go below 50 steps a cycle, the least the project's
frequency figures use, and the loads must stay transistors, so the bench
stays over its 5-minute budget. Best figure: 488.8 s at ss 125 C (3b16d0d
with four ngspice processes on the machine); the runs of 38dc255 were all
made under heavier load.
