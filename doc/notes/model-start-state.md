# Behavioural blocks: start state and edge pairing

**Seen.** (1) The first divider's latches, forced with u(time) at the
operating point, started at 0.3 and 0.9 instead of 0 and 1 (VCO and divider
deck, tt). (2) In loop_behav at tt, static_offset_ps read -7691 and later
+8005: fb's k-th rising edge was paired with the wrong ref edge.

**Cause.** (1) ngspice's u(0) is 0.5, not 0, so u(time) half-applied the
forcing at t = 0. (2) The VCO started at phase 0 (divider input exactly at
its threshold, fb at vdd/2 at t = 0, counted or not by meas); then, with
the VCO started at 3/4 cycle, the counter's clock was high at the
operating point, so its first toggle came at t = 0+ and took the counter out
of state 0 before the first rising crossing.

**Fix.** (1) Forcing terms use (time > 0 ? 0 : 1). (2) olas_vco_bhv's phi0
defaults to 0.75 cycle (outp at its trough), the divider starts with
master and slave both 0 (state 0 whichever phase its clock starts in), so
fb's first rising edge is the input's first rising crossing, 62.5 ps in at
4 GHz; loop_behav centres the first ref edge 50 ps after it and pairs
edge k with edge k (n_unpaired counts any slip).
