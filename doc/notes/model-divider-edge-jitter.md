# Behavioural divider: edges moved with the time step

**Seen.** The first olas_divider_bhv was a ripple chain of five behavioural
master-slave toggle stages (B-source latches, tau 2 ps, tanh-sharpened
clocks). Driven by olas_vco_bhv at 4.001 GHz in a plain ngspice deck
(tt values, `.tran 5p 170n 0 5p`, trap, default options), its 8 ns output
period varied by 8.4 ps peak to peak over 20 cycles; with `trtol=1` it was
still 0.9 ps and the run took twice as long. An ideal divider must add no
jitter, and the loop's lock figure is 5 ps.

**Cause.** A latch that settles in a few ps was stepped over in one 5 ps
step: ngspice's truncation-error control (trtol 7) did not shorten the step
around the toggle, so each stage's edge landed on the time grid, and the
five stages' grid errors added up. Any latch in the edge's path puts its
time step into the edge.

**Fix.** Timing by algebra, state by a counter. The counter (now XSPICE
d_tff stages) counts the falling zero crossings, so its state is settled
and still at every rising crossing; fb's rising edge is the input's own
rising crossing, 0.5·(1 + tanh(vin/0.2)), gated by the decoded state. The
edge is an algebraic function of the input, centred on its zero crossing
with no delay, and is smooth over several time steps. Same deck: 0.3 ps
peak to peak, all of it the 0.1 ps resolution of `meas` at 150 ns (see
model-meas-precision); loop_behav at tt now reads lock_err_ps 0.33 ps.
The PFD uses the same rule (model-pfd-partial-reset).
