# Loop: run B's first pair one tank cycle from its placement

**Seen.** `signoff sim signoff/olas.toml loop --corner ss` at 7530ff4, with
the output buffer of b4efbbe: run B stopped on its placement check, its
first pair at +251.9 ps where it was placed at +0.8 ps. Run T had done the
same in the sign-off rehearsal at 30e4771 (−219 ps placed at +30.7 ps).

**Cause.** Both runs timed fb's first edge in one transient and closed the
loop in a second, started again from the operating point. The CML
divider's start after en_div falls on one tank cycle or the next, and which
one turns on a fraction of a cycle. Run B's first transient had the pump
off and its second had it on. Run T had the pump on in both, after its own
miss at 30e4771. The mended buffer only loads the tank differently, and
that was enough to tip run B's start to the other cycle in one of its two
transients, so every fb edge of the closed run came 250 ps from where the
first had timed it. Any later change of the tank's load could do the same.

**Fix.** Runs T and B run one transient each. en_cp is low from the
operating point, so the PFD is idle and the pump's units run into its dump.
The divider starts at 24 ns and the run pauses 54 ns later. At the pause
the control block reads fb's first edge and its period over its second to
fourth edges, and it uses `alter` to move the reference's delay source (for
run B also its frequency and step sources) and en_cp's edge, which comes
1 ns after the fb edge ahead of the first pair. The run then resumes. The
divider's start is now the same for the timing and for the closed loop.

The pause is `stop when time > t`, and the stop is deleted before the
resume. `stop when time = t` paused only when a time point fell on t, which
a pulse source's breakpoints 25 ps off the grid prevented in a test deck.
`alterparam` during a pause does nothing, so the sources are moved with
`alter`.

**Runs** (`signoff sim signoff/olas.toml loop --corner C`, schematic, in
clean copies of the commits named; the 1 fF run is b50b4b2 with the deck
variant tests/cases/loop_tank_1ff.patch applied to the copy). fb's first
edge is counted from the start of the run.

| run | commit | fb's first edge | run B's first pair, placed / landed | run B CPU |
|---|---|---|---|---|
| ss | b50b4b2 | 48.852 ns | +0.81 / −0.16 ps | 571 s |
| ss, 1 fF on one tank side | b50b4b2 | 49.109 ns | +0.81 / −0.24 ps | 522 s |
| tt | b50b4b2 | 42.182 ns | +0.74 / −0.90 ps | 562 s |
| ff | b50b4b2 | 38.443 ns | −1.32 / −0.80 ps | 653 s |

With 1 fF the divider started one tank cycle later (fb's first edge 257 ps
later), the race that stopped the bench at 7530ff4, and the first pair still
landed 1.05 ps from its placement. Before the change run B took 443 CPU-s at
tt (801defe, two transients, 12 cycles after the step). It now runs 40
cycles after the step, and the same deck took 364 CPU-s at b63efc3 on a
lighter machine.

**Run T and the pump's turn-on.** At b50b4b2 run T placed its 30 ps error
at the first pair, 7 ns after en_cp, and at tt read 5.71 ps against run 0,
where the runs with the pump on from the operating point had read 1.19 ps.
Its offset fell from 30.9 to 19.7 ps in 10 cycles (the model at the same
parameters: 8.8 ps), never crossed run 0's offset, and was still at
+4.7 ps after 70 cycles (own final estimate +1.85 ps, 3.57 ps to go).
Run T then got 20 cycles in lock before its error. In the run at 5f0edff
(whose deck title stopped the bench, so the offsets were read from its
folder with the bench's functions) the offset moved from −0.73 to +5.55 ps
over those 20 cycles with no error applied: the pump's change-over at
en_cp moves the loop's offset by about 6 ps, and the move had levelled off
but not come back by the end of those 20 cycles. After the error the offset
fell from 35.4 ps, crossed run 0's offset at cycle 27, and stayed within
0.5 ps of run 0's +0.74 ps over the last 20 of 70 cycles. The bench run of
b63efc3 (the same run T, its title mended) read 0.48 ps against run 0,
with its own final estimate at +1.97 ps, and took 669 CPU-s and its seeds
207 CPU-s. The turn-on belongs to the logic's CLOSE and to the lock time,
which the model does not give a term for (note loop-pump-enable-delay).
