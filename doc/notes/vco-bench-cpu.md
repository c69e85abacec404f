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

The points cannot go below 50 steps a cycle, the least the project's
frequency figures use, and the loads must stay transistors, so the bench
stays over 180 s. The sign-off's budget for this bench is 5 minutes a
point, which the runs above keep except under load from other benches on
the machine (one ff -40 C run read 404 s). Best figure: 223 s (ss 125 C).
