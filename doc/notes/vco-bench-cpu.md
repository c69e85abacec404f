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
| 12 | operating points from nodesets: the start-up deck ends with the reset code's operating point (tran of 1 ps from the state .ic) written by `wrnodev`, and a second deck holds it as `.nodeset` for every later run | development deck of the point c08v1 at tt 27 C: 884 iterations of dynamic gmin stepping against 9, analysis 3.77 s against 1.87 s, frequency, state and currents equal to 6 digits; whole bench (d2bc1a1) in the table below | adopted for the table and Kvco points only (#13) |
| 13 | #12 for the 100 ns, class B, reference and drift runs and the tail impedance too | d2bc1a1 at ff -40 C: conduction of M1 in class C 57.64 to 57.05 %, first window's error 2.10 to 1.93 MHz, tail impedance at 2f0 118.7 to 117.3 Ohm; those runs reject 9491 of 41659 steps there, so the op's last digits move their step sequence | not adopted: these runs moved to a third deck without nodesets (f5be801, its table deck's control block closed in cdfc8f0) |
| 14 | settled runs from a state nearer their settled one (idea (a)) | the before run at ss 125 C wrote 20 more nodes of the lock and edge runs: L3's tap regulator (gg, gbias) and the tail source's drain tr settle with a time constant near 30 ns to a state that depends on the code (gbias 1.229 V at the start, 1.195 at 100 ns in the lock run, 1.254 and still rising in edge15; gg 0.658 to 0.871 V in edge0) | not adopted: no earlier run reaches the edge codes' state, and the start-up's states are at codes 8 and 4 |
| 15 | shorter settled, drift, class B and reference runs (reading one window earlier) | before runs (665f22a): edge0 at ss 125 C reads 896.7 mV over 80-90 ns against 890.9 mV over 90-100 ns; the drift run at -40 C from the 125 C state rises 0.8 MHz every 10 ns at 30-40 ns; class B swing 1.5 mV lower over 7-13 ns than 9-15 ns at ss 125 C; the references move 0.2-0.5 MHz per 2 ns | not adopted, each moves a figure past 5 mV or 0.5 MHz |
| 16 | a coarser start-up where only the start time and stress are read (idea (b)) | ngspice keeps one maximum step a transient, and a restart from `wrnodev` carries node voltages but not the coils' currents, so the oscillation would restart | not tried by run |

The start-up run keeps its 370 ns because the logic's timing sets it: the
first count window opens 320 ns after en and the trial code is read
32 ns after the code change. The class B run and the settled class C run
cannot share a transient, because each starts from the loops' state of its
own class and the class C swing is read 90-100 ns into its run.

**Result of attempt 11.** Runs before (3b16d0d) and after (38dc255) were
started side by side so that both saw the same load from other benches.

| run | tt 27 C cpu_s | ss 125 C cpu_s |
|---|---|---|
| before | 731.3 | 682.9 |
| after | 685.4 | 677.4 |

Every printed figure and the code table came out the same to the last
printed digit at both points. The saving is one 40 ns run, about 4 % of
the bench. The bench of 3b16d0d read 549.6 cpu_s at tt 27 C with four
ngspice processes on the machine and 731.3 with about ten, so the
machine's load moves the figure more than any change above.

**Profile by iterations.** The bench now logs each run's Newton
iterations and time points (`rusage`), which the load does not change.
At ss 125 C with nodesets in every later run (d2bc1a1, `signoff sim
signoff/olas.toml vco --corner ss --at temp=125`):

| runs | count | iterations | of which op | accepted points | rejected |
|---|---|---|---|---|---|
| start-up | 1 | 111519 | 202 | 30162 | 13 |
| nodeset op | 1 | 985 | 863 | 59 | 0 |
| table | 48 | 61572 | 603 | 20160 | 0 |
| Kvco | 4 | 5193 | 62 | 1680 | 0 |
| lock, edge0, edge15 | 3 | 101065 | 42 | 25298 | 1490 |
| class B | 1 | 9306 | 28 | 3050 | 0 |
| references | 2 | 10231 | 23 | 2673 | 0 |
| drift | 2 | 27755 | 809 | 6701 | 289 |
| total | 62 | 327626 | 2632 | 89783 | 1792 |

Before, each of the 61 later runs spent about 880 iterations on its
operating point (attempt 12), some 54000 in all, 14 % of the bench's
iterations. The time points of every run are unchanged by the nodesets.
At ff -40 C the same runs take 506784 iterations, because the start-up
rejects 11912 of its 49301 steps and the long runs 13823.

**Result of attempts 12 and 13.** `signoff sim signoff/olas.toml vco
--corner C --at temp=T`, one run at a time on this worktree, with six to
eight other ngspice processes on the machine:

| point | before (665f22a) | nodesets everywhere (d2bc1a1) | three decks, nodesets in the table and Kvco deck (cdfc8f0) |
|---|---|---|---|
| tt 27 C | 642.2 | 644.2 | 389.6 |
| ss 125 C | 595.6 | 529.5 | not run |
| ff -40 C | 936.6 | 736.9 | 600.0 |

The stage times from the run folder's file times show the saving under a
varying load. At ss 125 C the start-up took 157.6 s before and 151.5 s
with nodesets, and the 48 table points 167.6 s and 115.8 s. At tt 27 C the
start-up ran in 219.2 s under a heavier load, which hid the 48 points'
saving (131.9 s) in the total. At ff -40 C the three-deck bench took
230.7 s for the start-up against 282.2 s before, and 99.2 s for the 48
points against 306.5 s. Its three decks took 196098, 76168 and 254720
iterations, of which 5788, 599 and 20015 went to operating points. The
third deck's nine ops averaged 2224 iterations there, so the 52 points'
ops would have taken about 115000 without nodesets, some 18 % of the
bench's iterations at that point.

Figures held at d2bc1a1 against 665f22a, at tt 27 C and ss 125 C: the
code table within 0.1 MHz (one printed digit), cover and overlap within
0.003 MHz and 0.007 %, Kvco within 0.002 MHz/V, every amplitude within
0.05 mV, stress within 0.1 mV, drift within 0.07 MHz, the code step's
error within 0.002 MHz, tail impedance equal. The three-deck bench at ff
-40 C (cdfc8f0) printed every figure of 665f22a to its last digit except
Kvco and reach, within 0.001, and the step at 4 GHz, within 0.0003 MHz;
bank_cover and bank_overlap pass (313.7 MHz and 312.6 %). The three-deck
bench was not rerun at ss 125 C. At tt 27 C (cdfc8f0) it printed every
figure of 665f22a to its last digit except the least overlap, 0.002 %
lower, and the step at 4 GHz, 0.0001 MHz lower. That run met a lighter
machine (start-up 131.8 s, 48 points 74.6 s), so its 389.6 s is not a
like-for-like saving.

The rest of the time is 61 transients at the resolution the figures use.
The points cannot go below 50 steps a cycle, the least the project's
frequency figures use, and the loads must stay transistors, so the bench
stays over its 5-minute budget. Best figure: 488.8 s at ss 125 C (3b16d0d
with four ngspice processes on the machine). The three-deck bench read
389.6 s at tt 27 C on a lighter machine and 600.0 s at ff -40 C, its
slowest point before (936.6 s), under six to eight other ngspice
processes.

**Attempt 17: settled runs that end when settled.** The lock, band-end
and class-B runs run on 10 ns at a time and end when two windows agree
(the VCO document, settled readings), and class B goes on from the lock
run's end instead of starting from the start-up's class-B state at 50
steps a cycle. The runs take 4-16 windows, so a run that settles early
pays for its 40-60 ns and a slow one for up to 200 ns. Newton iterations
of the four settled runs, which the load does not change:

| point | before (d41d3aa) | after (efc300a) |
|---|---|---|
| tt 27 C | 143049 (30937 points) | 140957 (28844 points) |
| ss 125 C | 111066 (28349 points) | 107494 (27052 points) |

The bench's `cpu_s` (`signoff sim signoff/olas.toml vco --corner C`, one
point at a time, other helpers' benches on the machine at a load of
about 16):

| point | before (d41d3aa) | after (efc300a) |
|---|---|---|
| tt -40 / 27 / 125 C | not run / 316.5 (lighter load) / not run | 397.4 / 338.7 / 292.6 |
| ss -40 / 27 / 125 C | not run / not run / 256.0 | 309.0 / 269.7 / 270.3 |
| ff -40 / 27 / 125 C | 384.0 / not run / not run | 317.1 / 296.2 / 286.8 |

The settledness check costs nothing in steps: the runs that settle in 40-60
ns pay for the slow ones, and the bench's cost stays near 300 s a point.
It remains over its 5-minute budget at most points under load.
