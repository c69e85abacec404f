# Loop: run 0 without the VCO's load on vctrl, 4.4 to 7.1 ps early

**Seen.** Run 0 of the loop bench (the reference's mux cell and routes, the
divider's last two TSPC stages from a clock, PFD, pump and filter, C1's node
held at the lock vctrl) read +0.74 ps at tt, +0.81 ps at ss and −1.32 ps at
ff. Runs T and B are placed from that offset and run T at tt is judged
against it. Run A's own run 0 had been found 6.9 ps early at ss for want of
the VCO's varactors on vctrl (the design review, R-40, note
loop-run-a-own-run0), and the transistor run 0 was built the same way.

**Cause.** With C1's node held, vctrl carried only the filter's C2 and its
wire (0.53 pF at tt). In the loop the VCO's varactors add their C(vctrl)
(1.1 to 1.3 pF), so each pump pulse swung vctrl about three times as far in
run 0 as in the loop, and the up and down charges balanced at another
offset. How the pump's two sources share that swing was not taken apart.

**Fix.** The run-0 deck loads vctrl with the VCO's C(vctrl) at the lock
point as a capacitor standing for the next stage's load. Its value is the
one the preset takes from its three VCO points, the same that run A's
behavioural VCO carries and the model adds to C2. run0 takes it as an
argument and fails on a value that is missing, not finite, not positive or
over 1 nF (a figure in pF passed as farads).

**Runs.** Run 0 alone, through the bench's own functions (run0 at 3bf1762
before, at b6569af after), called from a development script with signoff's
header and cells of each corner, one ngspice thread, two runs at a time at
a load average of 7 to 9 on 8 hardware threads. The preset (code, lock
vctrl, C(vctrl)) is the bench's preset function's at 6c3086d, whose cells
and benches are those of 3bf1762. Schematic.

| corner | code, lock vctrl | C(vctrl) | run 0 before | with the load | move | CPU before, after |
|---|---|---|---|---|---|---|
| tt 27 °C | 5, 0.7969 V | 1.207 pF | +0.74 ps | +5.25 ps | +4.50 ps | 159 s, 134 s |
| ss 125 °C | 3, 0.7039 V | 1.122 pF | +0.81 ps | +7.95 ps | +7.14 ps | 148 s, 85 s |
| ff −40 °C | 7, 0.7949 V | 1.317 pF | −1.32 ps | +3.02 ps | +4.35 ps | 134 s, 87 s |

The before column repeats the loop bench's own figures on these cells, and
the after column the hand runs of note loop-run-a-own-run0, to the printed
digit. Two more runs at tt, the same way at b6569af:

| run 0 at tt | C1 held at | C(vctrl) | offset |
|---|---|---|---|
| with the load | 0.7969 V (preset's lock point) | 1.207 pF | +5.25 ps |
| C(vctrl) read 2.5 ns after the VCO points' step, not 10 ns | 0.7969 V | 1.104 pF | +5.10 ps |
| at run T's seeded vctrl, C(vctrl) of the points there | 0.8588 V | 1.144 pF | +6.24 ps |

Which reading of C(vctrl) is taken moves run 0 by 0.15 ps. The vctrl it is
held at moves it by 1.0 ps, because the whole deck runs 0.52 % slow at the
preset's vctrl and locks 62 mV higher (the design review, R-26).

**Result.** `signoff sim signoff/olas.toml loop --corner tt` at b6569af in
the branch's worktree, two workers, load average 7 to 9. Schematic.

| figure | tt 27 °C |
|---|---|
| static_offset_ps (run 0, with the load) | +5.25 ps |
| run T's first pair | +35.93 ps (placed at +35.25 ps) |
| lock_err_ps (run T, last 20 of 70 cycles, against run 0) | 4.19 ps |
| run T's own final estimate, from run 0 | −3.46 ps (+1.78 ps) |
| settle_us | 0.104 |
| run T's seeded vctrl | 0.8588 V |
| run B: count_err, step_gap_pct, pre-step offset | 0, 5.51 %, +6.54 ps |
| power_mw | 28.40 mW |
| CPU: run 0, seeds, run T, run B, blocks, bench | 83, 160, 557, 224, 98, 1122 s |

Run T falls from +35.9 ps to +0.86 ps at cycle 35 and then rises by
0.013 ps a cycle to +1.32 ps at cycle 70. The model's phase transient at
the blocks this run measured (Icp 140.4 µA, R 9.61 kΩ, C1 54.5 pF, C2 0.53
+ 1.21 pF, the whole deck's Kvco 339 MHz/V, divider 0.463 ns, t_on taken
as 0.4 ns, the same 30.7 ps start) undershoots to −3.19 ps at cycle 35 and
is at −1.94 ps at cycle 70, rising by 0.036 ps a cycle. Against the
unloaded +0.74 ps the same run would read 0.57 ps, which only said that the
undershoot happened to sit there. With run 0 at run T's own vctrl
(+6.24 ps), the bench's lock_error on the same offsets reads 5.18 ps.

**Left open.** Run 0 holds C1 at the preset's lock vctrl, where run B runs,
while run T locks at its seeded vctrl (pending loop_run0_vctrl). A run 0
for run T would need the seed first and C(vctrl) at the seeded vctrl,
which the preset does not keep. Run T's tail also rises more slowly
than the model's, so its end is not known from 70 cycles. The whole loop
closed from the preset at tt (loop_full bench at 2b079a8, note
loop-full-offset-gap, read and not rerun here) was still rising at
+3.9 ps at cycle 353, with its own final estimate at +5.32 ps.
