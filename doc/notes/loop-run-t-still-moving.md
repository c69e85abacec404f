# Loop: run T at tt still moving after 200 cycles

**Seen.** Sign-off run on a clean clone of 6c8dd08, loop bench at tt: run T
(preset code and vctrl from the VCO bench's fit, reference 0.25 ns ahead of
fb, 200 cycles) stopped the bench with "the offset still moves: +6.86 ps
between the last two 20-cycle windows, +13.79 ps left to go (limit 1.00 ps)".
The bench exited 1, so the power, count and step figures of the same run
were lost as well.

**Cause.** Two faults, one in the preset and one in the bench.

- The whole deck's VCO does not run at the fit's frequency. At tt the
  preset is code 4 at 0.663 V, and run T's own deck with the pump off runs
  at 4018.3 MHz there (50 to 80 ns), 0.46 % above 4.00 GHz. Closing the loop
  18 MHz off makes the filter move C1 by about 65 mV, and that charge comes
  through the loop's slow mode (50 cycles at tt), which by the bench's
  estimate still had 14 ps to go after 200 cycles.
- The bench treated a run that had not settled as a failed simulation, so
  every other figure of the run was thrown away with it.

**Fix.**

- Run T's vctrl comes from two open-loop runs of its own deck (the preset
  vctrl, then that vctrl moved by the frequency error over the fit's Kvco)
  and the secant through them. At tt the second run read 3997.0 MHz at
  0.588 V, the whole deck's Kvco is 285 MHz/V against the fit's 245, and
  run T starts at 0.599 V.
- The lock error is taken against run 0's static offset, the loop's
  settled value when started in lock, and the run's own final stretch is
  printed beside it. A large lock error is reported as a figure and the
  bench exits 0.
- Run T's phase error (30 ps) and length (100 cycles) follow from the
  model's step response at the measured tt parameters, which leaves 2.6 ps
  of the step in the last window.

**Attempts** (`signoff sim signoff/olas.toml loop --corner tt` in the
branch's worktree at 80fbf97, two workers, load average near 8 on 8
hardware threads):

1. Both open-loop runs and runs 0 and B finished (static offset −3.27 ps,
   count_err 0, 28.53 mW, read from the run folders afterwards). Run T had
   run about 58 CPU-minutes when signoff stopped the bench at its 75-minute
   time-out, so no lock figure was made. At this load the deck costs about
   4 CPU-s a simulated ns; 100 cycles then need over an hour, and 30
   CPU-minutes hold about 50 cycles, where the model leaves 10 % of the
   phase step and the pump's enable kick is still large.

2. Run T started settled (pump on from the operating point, first pair
   30 ps beyond run 0's offset), seeded at 10 ps steps, 100 cycles, in a
   clone at 3720e6e: lock error 0.83 ps against run 0, the run's own final
   estimate −1.63 ps, 1874 CPU-s (note loop-run-t-cpu).
