# Start-up: the frequency error changed sign in its tail

**Seen.** The model bench stopped at 5 of its 9 points with "the start-up
frequency error changes sign in its tail: no decay to fit" (CI run of
commit 6c8dd08, first at tt −40 °C). At tt −40 °C the 10 ns bins from
30 ns after the class step read +1.5, −2.4, −3.2, −3.4, −3.5, −3.3 and
−3.5 MHz against the settled run (3788.4 MHz).

**Cause.** The reference was wrong, not the start-up. The settled run
started from the operating point and was read from 6 to 16 ns, while its
amplitude loop was still ringing. The same deck run by hand to 250 ns
(tt −40 °C, code 8, vctrl 0.898 V) read 3793.2, 3796.6, 3797.5, 3791.4
and 3783.6 MHz in its first five 10 ns bins and then stayed at 3783.1 MHz
within 0.4 MHz, so the 6 to 16 ns figure was 5.3 MHz high. The start-up
run taken on to 521 ns overshoots after the class step (3789.2 MHz at
290 to 300 ns), is at 3785.0 MHz by 320 ns and creeps to 3784.6 MHz by
520 ns as the 30 pF varactor taps charge through the ladder. Against the
settled figure its first-window bins are +1.6 to +2.0 MHz, one sign.

With the 4 kΩ varactor gate resistors the start-up settles within 50 ns
of the class step at tt −40 °C. The error left at the window is 2 MHz,
where it used to be 30 to 60 MHz, so an error of a few MHz in the
reference now decides its sign. The fit also began 30 ns after the class
step, inside the overshoot, which no exponential follows.

**Attempts.**

1. Settled run 100 ns long, read from 60 ns, with every 10 ns bin within
   1 MHz of its mean or the bench fails; the tail fitted on the first
   window's own bins (321 to 361 ns); bins within 1 MHz of their mean
   taken as a constant error. tt 27 °C, ff 27 °C and ss 125 °C then ran
   through. tt 125 °C failed the reference check (bins +2.3, −0.1, −0.5,
   −0.8 MHz from 60 to 100 ns), because its frequency falls for 70 ns
   after the start. ss −40 °C failed with a tail of +1.2, +2.5, +7.3 and
   +5.2 MHz. There the class-C amplitude climbs from 0.41 V to 1.13 V in
   the 90 ns after the class step and then falls back towards the settled
   run's 0.93 V, and the frequency follows it, so the VCO is still
   settling 30 ns into the first window. That is a finding about the VCO's
   amplitude loop at ss −40 °C, not a fault of the measurement.
2. Settled run 120 ns long, read from 80 ns.
3. The VCO run goes on 120 ns past the window's opening (to 441 ns), the
   swing is counted from the crossings, and only the run's last 40 ns are
   fitted for the rest of the window.
4. tt 125 °C then stopped in the settling time: its start-up settles at
   0.888 V, the settled run's amplitude, but 4.8 MHz (0.13 %) above the
   settled run, past the 0.1 % band that vco_settled_ns is read in. Both
   runs are flat within 0.4 MHz over their last 40 ns. The 30 pF varactor
   taps keep the history of each start (a class-B start at 0.41 V against
   a class-C start that overshoots to 1.5 V) for microseconds. The
   settling time is now read against the frequency the start-up run itself
   settles at, and the offset stays in the count error.

**Fix.** Attempts 2 to 4 together, in `benches/blocks.py`. A tail that
swings by more than 1 MHz in the run's last 40 ns still fails the bench
with its bins in the message. The start-up deck costs about a fifth more
CPU time than before.
