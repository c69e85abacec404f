# Behavioural PFD: charge from edges that were never exactly zero

**Seen.** olas_pfd_bhv gained hold latches so that an output stays high if
its input falls before the reset (a short fb pulse). A PFD-only deck (tt
values, 5 ps steps): ref at 10.0 ns, fb 100 ps later and only 80 ps wide,
8 ns period; the integral of up − dn over a cycle was 51.7 ps, then (after a
first fix) 170.8 ps, for a 100 ps offset. dn crept up by 0.016 V a ns
after each reset; later up sat at 0.126 V from one ref falling edge to the
next reset.

**Cause.** The edges were 0.5·(1 + tanh(x/w)): 4.5e-5, not 0, while the
input was low, and the hold latch integrated that over nanoseconds. Then
the arming window (around vdd/2) overlapped the edge window, so at a
falling ref edge the state re-armed while the edge was still partly high
and the hold latch caught a 7 % pulse and kept it. Last, the reset gated
the outputs and cleared the states from the same sharpened copy, so up
(whose input was still high, feeding its hold) cleared a little later than
dn: 0.1 ps.

**Fix.** Edges use a polynomial smooth step (6x⁵ − 15x⁴ + 10x³ inside a
window, exactly 0 and 1 outside: 0.25–0.75 vdd for the edges); arming only
below 0.2 vdd, where the edge is exactly 0; the reset latch gates the
outputs from its 0.2–0.4 window and clears the states from 0.6–0.8, so
both outputs are off before either state moves. Same deck: 100.015 ps of
net charge for 100.0 ps; loop_behav at tt unchanged within 0.05 ps
(lock_err_ps 0.33).
